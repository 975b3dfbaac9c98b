* ----------------------------------------------------------------------------
* feedback_divider.spice  Behavioural feedback divider, N = 20
* ----------------------------------------------------------------------------
* Not part of the product. Takes the digital ring clock, divides by 20 and
* delays fb by div_delay, the transistor divider's clock-to-fb delay.

.subckt feedback_divider vdd vss clk clkb n0 n1 n2 n3 n4 fb fbb
adivide clk digital_fb stand_in_divide
ainvert digital_fb digital_fbb stand_in_inv
abridge [digital_fb digital_fbb] [fb fbb] stand_in_dac
cratio0 n0 vss 0.2f
cratio1 n1 vss 0.2f
cratio2 n2 vss 0.2f
cratio3 n3 vss 0.2f
cratio4 n4 vss 0.2f
.model stand_in_divide d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay={div_delay} fall_delay={div_delay})
.model stand_in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.model stand_in_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends feedback_divider
