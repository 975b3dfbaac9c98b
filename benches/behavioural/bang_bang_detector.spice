* ----------------------------------------------------------------------------
* bang_bang_detector.spice  Stand-in bang-bang phase detector
* ----------------------------------------------------------------------------
* Not part of the product. Samples inp on the rising edge of clk.

.subckt bang_bang_detector vdd vss clk inp inn early earlyb
ainputs [clk inp] [digital_clk digital_inp] stand_in_adc
asample digital_inp digital_clk null null digital_early digital_earlyb stand_in_flop
abridge [digital_early digital_earlyb] [early earlyb] stand_in_dac
cload inn vss 0.3f
.model stand_in_flop d_dff(clk_delay=60e-12 set_delay=5e-12 reset_delay=5e-12 ic=0)

.model stand_in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.model stand_in_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends bang_bang_detector
