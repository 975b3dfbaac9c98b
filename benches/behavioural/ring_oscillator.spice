* ----------------------------------------------------------------------------
* ring_oscillator.spice  Behavioural ring, driven by its tail current
* ----------------------------------------------------------------------------
* Not part of the product. The tail draws the transistor ring's current at the
* tail voltage, a straight line through two points of the open-loop transistor
* run. The frequency follows the tail current on a straight line that runs
* through the transistor ring's frequency at the two codes of that run, each at
* the current this deck draws there (ring_control_*). clk and clkb are digital
* nodes, so no 5 GHz edge reaches the analog solver.

.subckt ring_oscillator vdd vss tail band0 band1 band2 band3 band4 clk clkb
vsense tail load 0
bload load vss i = {ring_i_low} + (v(load) - {ring_v_low}) * {(ring_i_high - ring_i_low) / (ring_v_high - ring_v_low)}
bcontrol control vss v = i(vsense) * 1e6
aoscillator control clk stand_in_ring
ainvert clk clkb stand_in_inv
cband0 band0 vss 0.5f
cband1 band1 vss 0.5f
cband2 band2 vss 0.5f
cband3 band3 vss 0.5f
cband4 band4 vss 0.5f

* The table runs eight fit spans beyond each point, so the hunt of an
* acquisition never leaves it.
.model stand_in_ring d_osc(cntl_array=[{(9 * ring_control_low - 8 * ring_control_high) * 1e6}
+ {(9 * ring_control_high - 8 * ring_control_low) * 1e6}]
+ freq_array=[{9 * ring_f_low - 8 * ring_f_high} {9 * ring_f_high - 8 * ring_f_low}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends ring_oscillator
