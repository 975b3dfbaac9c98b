blocks bench, ring frequency at one band and DAC code
* ----------------------------------------------------------------------------
* ring.sp  Ring frequency at one band and DAC code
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

* band bits, one kit inverter each
vset_band0 set_band0 0 @BAND0@
vset_band1 set_band1 0 @BAND1@
vset_band2 set_band2 0 @BAND2@
vset_band3 set_band3 0 @BAND3@
vset_band4 set_band4 0 @BAND4@
xdrive_band0 0 vdd_logic set_band0 band0 INVx1_ASAP7_75t_R
xdrive_band1 0 vdd_logic set_band1 band1 INVx1_ASAP7_75t_R
xdrive_band2 0 vdd_logic set_band2 band2 INVx1_ASAP7_75t_R
xdrive_band3 0 vdd_logic set_band3 band3 INVx1_ASAP7_75t_R
xdrive_band4 0 vdd_logic set_band4 band4 INVx1_ASAP7_75t_R

* DAC code 0 or 1023, one kit inverter for each group of eight inputs
vset_code set_code 0 @CODE@
xdrive_group0 0 vdd_logic set_code code_group0 INVx1_ASAP7_75t_R
xdrive_group1 0 vdd_logic set_code code_group1 INVx1_ASAP7_75t_R
xdrive_group2 0 vdd_logic set_code code_group2 INVx1_ASAP7_75t_R
xdrive_group3 0 vdd_logic set_code code_group3 INVx1_ASAP7_75t_R
xdrive_group4 0 vdd_logic set_code code_group4 INVx1_ASAP7_75t_R
xdrive_group5 0 vdd_logic set_code code_group5 INVx1_ASAP7_75t_R
xdrive_group6 0 vdd_logic set_code code_group6 INVx1_ASAP7_75t_R
xdrive_group7 0 vdd_logic set_code code_group7 INVx1_ASAP7_75t_R
xdrive_group8 0 vdd_logic set_code code_group8 INVx1_ASAP7_75t_R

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

.options method=trap klu
.tran 1p @STOP@ 0 @STEP@ uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xring.node1p) v(xring.node1n) v(xring.node2p) v(xring.node2n) v(xring.node3p) v(xring.node3n) v(xring.node4p) v(xring.node4n) v(tail)
run
let stage1 = v(xring.node1p) - v(xring.node1n)
let stage2 = v(xring.node2p) - v(xring.node2n)
let stage3 = v(xring.node3p) - v(xring.node3n)
let stage4 = v(xring.node4p) - v(xring.node4n)
wrdata ring.txt stage1 stage2 stage3 stage4 v(tail)
echo BENCH_DONE
.endc
.end
