blocks bench, ring frequency at a few bands and codes
* ----------------------------------------------------------------------------
* ring.sp  Ring frequency at a few bands and DAC codes
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/ring_oscillator.spice"
.include "@ROOT@/spice/integral_dac.spice"
.include "@ROOT@/spice/feedback_divider.spice"

vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* bias, filter and the pump at rest, so vprop sits at vcm
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter
xpump   vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vdd ib_pump vprop charge_pump

* band bits, one kit inverter each, stepping with the windows
vband_set0 band_set0 0 @BAND0@
vband_set1 band_set1 0 @BAND1@
vband_set2 band_set2 0 @BAND2@
vband_set3 band_set3 0 @BAND3@
vband_set4 band_set4 0 @BAND4@
xband_drive0 0 vdd_logic band_set0 band0 INVx1_ASAP7_75t_R
xband_drive1 0 vdd_logic band_set1 band1 INVx1_ASAP7_75t_R
xband_drive2 0 vdd_logic band_set2 band2 INVx1_ASAP7_75t_R
xband_drive3 0 vdd_logic band_set3 band3 INVx1_ASAP7_75t_R
xband_drive4 0 vdd_logic band_set4 band4 INVx1_ASAP7_75t_R

* DAC code 0, 512 or 1023: t0 to t31 in the low half, the rest in the high
* half, one kit inverter for each group of eight inputs
vset_code_low  set_code_low  0 @CODE_LOW@
vset_code_high set_code_high 0 @CODE_HIGH@
xdrive_group0 0 vdd_logic set_code_low code_group0 INVx1_ASAP7_75t_R
xdrive_group1 0 vdd_logic set_code_low code_group1 INVx1_ASAP7_75t_R
xdrive_group2 0 vdd_logic set_code_low code_group2 INVx1_ASAP7_75t_R
xdrive_group3 0 vdd_logic set_code_low code_group3 INVx1_ASAP7_75t_R
xdrive_group4 0 vdd_logic set_code_high code_group4 INVx1_ASAP7_75t_R
xdrive_group5 0 vdd_logic set_code_high code_group5 INVx1_ASAP7_75t_R
xdrive_group6 0 vdd_logic set_code_high code_group6 INVx1_ASAP7_75t_R
xdrive_group7 0 vdd_logic set_code_high code_group7 INVx1_ASAP7_75t_R
xdrive_group8 0 vdd_logic set_code_high code_group8 INVx1_ASAP7_75t_R

* ring with its tail sources
xdac  vdd 0 ib_dac
+ code_group0 code_group0 code_group0 code_group0 code_group0 code_group0 code_group0 code_group0 code_group1 code_group1 code_group1 code_group1 code_group1 code_group1 code_group1 code_group1 code_group2 code_group2 code_group2 code_group2 code_group2 code_group2 code_group2 code_group2 code_group3 code_group3 code_group3 code_group3 code_group3 code_group3 code_group3 code_group3
+ code_group4 code_group4 code_group4 code_group4 code_group4 code_group4 code_group4 code_group4 code_group5 code_group5 code_group5 code_group5 code_group5 code_group5 code_group5 code_group5 code_group6 code_group6 code_group6 code_group6 code_group6 code_group6 code_group6 code_group6 code_group7 code_group7 code_group7 code_group7 code_group7 code_group7 code_group7
+ code_group7 code_group8 code_group8 code_group8 tail integral_dac
xgm   vdd 0 vprop vcm ib_gm tail fine_transconductor
xring vdd 0 tail band0 band1 band2 band3 band4 clk clkb ring_oscillator

* feedback divider at N = 20 as the ring's load
xdivider vdd 0 clk clkb n0 n1 n2 n3 n4 fb fbb feedback_divider
xfb      0 vdd_logic fb  fb_load  INVx1_ASAP7_75t_R
xfbb     0 vdd_logic fbb fbb_load INVx1_ASAP7_75t_R
vset_n0 set_n0 0 {vdd}
vset_n1 set_n1 0 {vdd}
vset_n2 set_n2 0 0
vset_n3 set_n3 0 {vdd}
vset_n4 set_n4 0 0
xdrive_n0 0 vdd_logic set_n0 n0 INVx1_ASAP7_75t_R
xdrive_n1 0 vdd_logic set_n1 n1 INVx1_ASAP7_75t_R
xdrive_n2 0 vdd_logic set_n2 n2 INVx1_ASAP7_75t_R
xdrive_n3 0 vdd_logic set_n3 n3 INVx1_ASAP7_75t_R
xdrive_n4 0 vdd_logic set_n4 n4 INVx1_ASAP7_75t_R

* a differential kick on the first node pair starts the ring at once
.ic v(xring.node1p)=0 v(xring.node1n)=0.4

.options method=trap rshunt=1e8
.tran 1p @STOP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(clkb) v(tail)
run
wrdata ring.txt v(clk) v(clkb) v(tail)
echo BENCH_DONE
.endc
.end
