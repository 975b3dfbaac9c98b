* ----------------------------------------------------------------------------
* ring_oscillator.spice  Behavioural oscillator, fitted frequency
* ----------------------------------------------------------------------------
* Not part of the product. The integral DAC and fine transconductor stand-ins
* deliver their control into tail as 1 uA per LSB of DAC code, so the frequency
* is osc_f0 + osc_slope x (code - osc_code), with the fine path as extra code.
* clk and clkb are digital nodes, so no 5 GHz edge reaches the analog solver.

.subckt ring_oscillator vdd vss tail band0 band1 band2 band3 band4 clk clkb
vsense tail vss 0
bcontrol control vss v = i(vsense) * 1e6
aoscillator control clk stand_in_ring
ainvert clk clkb stand_in_inv
cband0 band0 vss 0.5f
cband1 band1 vss 0.5f
cband2 band2 vss 0.5f
cband3 band3 vss 0.5f
cband4 band4 vss 0.5f
.model stand_in_ring d_osc(cntl_array=[{osc_code - 2000} {osc_code + 2000}]
+ freq_array=[{osc_f0 - 2000 * osc_slope} {osc_f0 + 2000 * osc_slope}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.model stand_in_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends ring_oscillator
