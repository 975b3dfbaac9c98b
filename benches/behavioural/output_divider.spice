* ----------------------------------------------------------------------------
* output_divider.spice  Stand-in output divider, a light load
* ----------------------------------------------------------------------------
* Not part of the product.

.subckt output_divider vdd vss clk clkb sel0 sel1 out
cclk clk vss 0.5f
cclkb clkb vss 0.5f
rout clk out 1k
.ends output_divider
