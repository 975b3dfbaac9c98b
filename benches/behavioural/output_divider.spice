* ----------------------------------------------------------------------------
* output_divider.spice  Stand-in output divider, no load
* ----------------------------------------------------------------------------
* Not part of the product. clk is digital in the behavioural oscillator, so
* nothing analog touches it here.

.subckt output_divider vdd vss clk clkb sel0 sel1 out
rout out vss 1meg
csel0 sel0 vss 0.2f
csel1 sel1 vss 0.2f
.ends output_divider
