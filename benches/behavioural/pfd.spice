* ----------------------------------------------------------------------------
* pfd.spice  Stand-in tristate phase-frequency detector
* ----------------------------------------------------------------------------
* Not part of the product.

.subckt pfd vdd vss ref fb up upb dn dnb
ainputs [ref fb] [digital_ref digital_fb] stand_in_adc
ahigh one stand_in_high
aup one digital_ref null reset digital_up digital_upb stand_in_flop
adown one digital_fb null reset digital_dn digital_dnb stand_in_flop
areset [digital_up digital_dn] reset stand_in_and
abridge [digital_up digital_upb digital_dn digital_dnb] [up upb dn dnb] stand_in_dac
.model stand_in_high d_pullup(load=0)
.model stand_in_flop d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0)
.model stand_in_and d_and(rise_delay=30e-12 fall_delay=5e-12)

.model stand_in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.model stand_in_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends pfd
