* ----------------------------------------------------------------------------
* ring_oscillator.spice  Stand-in ring, current to frequency
* ----------------------------------------------------------------------------
* Not part of the product. Loads tail like the ring (about 200 ohm) and runs
* at 5 GHz x (I / 2 mA)^0.8, whatever the band.

.subckt ring_oscillator vdd vss tail band0 band1 band2 band3 band4 clk clkb
vsense tail tail_load 0
rring  tail_load vss 200
bcontrol control vss v = i(vsense) * 1000
aoscillator control digital_clk stand_in_ring
ainvert digital_clk digital_clkb stand_in_inv
abridge [digital_clk digital_clkb] [clk clkb] stand_in_dac
.model stand_in_ring d_osc(cntl_array=[1.0 1.5 1.75 2.0 2.25 2.5 3.0]
+ freq_array=[2.87e9 3.97e9 4.49e9 5.0e9 5.49e9 5.98e9 6.93e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

.model stand_in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.model stand_in_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends ring_oscillator
