* ----------------------------------------------------------------------------
* feedback_divider.spice  Stand-in feedback divider, N = 20
* ----------------------------------------------------------------------------
* Not part of the product. Divides by 20 whatever n4..n0 say.

.subckt feedback_divider vdd vss clk clkb n0 n1 n2 n3 n4 fb fbb
aclk [clk] [digital_clk] stand_in_adc
adivide digital_clk digital_fb stand_in_divide
ainvert digital_fb digital_fbb stand_in_inv
abridge [digital_fb digital_fbb] [fb fbb] stand_in_dac
cload clkb vss 1f
.model stand_in_divide d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=5e-12 fall_delay=5e-12)

.model stand_in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.model stand_in_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends feedback_divider
