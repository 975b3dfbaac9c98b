* ----------------------------------------------------------------------------
* feedback_divider.spice  TSPC feedback divider, ratio 10 to 20
* ----------------------------------------------------------------------------

.subckt feedback_divider vdd vss clk clkb n0 n1 n2 n3 n4 fb fbb

* ------------------------------------------------------------------ 2/3 chain
* The chain counts one half period, floor(N/2) or ceil(N/2) ring cycles.
* The extension stage is held off in every half period shorter than 8
* cycles, and the second cell then ends the chain on its own.
xprescaler  vdd vss clk modulus1    program0 fo0 modulus0 modulus0_b divide_by_2_3
xsecond     vdd vss fo0 modulus_in1 program1 fo1 modulus1 modulus1_b divide_by_2_3
xextension  vdd vss fo1 extend_b modulus_in1 divider_extension_stage

* --------------------------------------------------------------- program bits
* New bits are taken on the rising edge of modulus1, two ring cycles before
* the first cell reads program0. n3 is not needed for ratios 10 to 20.
xratio      vdd vss modulus1 n0 n1 n2 n4 program0 program1 extend_b divider_ratio_logic

* --------------------------------------------------------------------- output
xoutput     vdd vss clk clkb modulus0 modulus0_b fb fbb divider_output_stage

.ends feedback_divider
