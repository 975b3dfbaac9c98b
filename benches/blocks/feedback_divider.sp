blocks bench, feedback divider counting a ring-rate clock
* ----------------------------------------------------------------------------
* feedback_divider.sp  Feedback divider count, duty and delay
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/feedback_divider.spice"

vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* clk and clkb each through a kit inverter and then two in parallel, about
* the drive of the ring buffer's last stage
vclk_source  clk_source  0 @CLOCK@
vclkb_source clkb_source 0 @CLOCKB@
xclk1   0 vdd_logic clk_source  clk_mid  INVx1_ASAP7_75t_R
xclk2a  0 vdd_logic clk_mid     clk      INVx1_ASAP7_75t_R
xclk2b  0 vdd_logic clk_mid     clk      INVx1_ASAP7_75t_R
xclkb1  0 vdd_logic clkb_source clkb_mid INVx1_ASAP7_75t_R
xclkb2a 0 vdd_logic clkb_mid    clkb     INVx1_ASAP7_75t_R
xclkb2b 0 vdd_logic clkb_mid    clkb     INVx1_ASAP7_75t_R

* ratio bits through kit inverters, stepping between segments
vset_n0 set_n0 0 @N0@
vset_n1 set_n1 0 @N1@
vset_n2 set_n2 0 @N2@
vset_n3 set_n3 0 @N3@
vset_n4 set_n4 0 @N4@
xdrive_n0 0 vdd_logic set_n0 n0 INVx1_ASAP7_75t_R
xdrive_n1 0 vdd_logic set_n1 n1 INVx1_ASAP7_75t_R
xdrive_n2 0 vdd_logic set_n2 n2 INVx1_ASAP7_75t_R
xdrive_n3 0 vdd_logic set_n3 n3 INVx1_ASAP7_75t_R
xdrive_n4 0 vdd_logic set_n4 n4 INVx1_ASAP7_75t_R

* divider into the detector's input inverters and the PFD's
xdivider vdd 0 clk clkb n0 n1 n2 n3 n4 fb fbb feedback_divider
xfb      0 vdd_logic fb  fb_load  INVx1_ASAP7_75t_R
xfbb     0 vdd_logic fbb fbb_load INVx1_ASAP7_75t_R

.options method=trap rshunt=1e8
.tran 1p @STOP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(fb)
run
wrdata divider.txt v(clk) v(fb)
echo BENCH_DONE
.endc
.end
