* ----------------------------------------------------------------------------
* feedback_divider.spice  Behavioural feedback divider at any N
* ----------------------------------------------------------------------------
* Not part of the product. Divides the digital ring clock by div_factor and
* holds fb high for div_high ring cycles. The edge delays of fb and fbb after the ring
* edge are fitted to the open-loop transistor run and held as the common part
* (div_base_*) in the counter and the rest in each output gate. Every delay
* here is to the bridge's event, half a bridge edge before the vdd/2 crossing.

.subckt feedback_divider vdd vss clk clkb n0 n1 n2 n3 n4 fb fbb
adivide clk divided stand_in_divide
abuffer divided digital_fb stand_in_buffer
ainvert divided digital_fbb stand_in_complement
abridge [digital_fb digital_fbb] [fb fbb] stand_in_dac
cratio0 n0 vss 0.2f
cratio1 n1 vss 0.2f
cratio2 n2 vss 0.2f
cratio3 n3 vss 0.2f
cratio4 n4 vss 0.2f
.model stand_in_divide d_fdiv(div_factor={div_factor} high_cycles={div_high} i_count=0
+ rise_delay={div_base_rise} fall_delay={div_base_fall})
.model stand_in_buffer d_buffer(rise_delay={div_fb_rise} fall_delay={div_fb_fall})
.model stand_in_complement d_inverter(rise_delay={div_fbb_rise} fall_delay={div_fbb_fall})
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.ends feedback_divider
