blocks bench, output divider and buffer at every ratio
* ----------------------------------------------------------------------------
* output_divider.sp  Output divider and buffer at every ratio
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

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

* select bits through kit inverters, stepping between segments
vset_sel0 set_sel0 0 @SEL0@
vset_sel1 set_sel1 0 @SEL1@
xdrive_sel0 0 vdd_logic set_sel0 sel0 INVx1_ASAP7_75t_R
xdrive_sel1 0 vdd_logic set_sel1 sel1 INVx1_ASAP7_75t_R

* divider and buffer into the 20 fF output load
xoutdiv vdd 0 clk clkb sel0 sel1 divided output_divider
xoutbuf vdd 0 divided clk_out output_buffer
cload   clk_out 0 20f

.options method=trap rshunt=1e8
.tran 1p @STOP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(clk_out)
run
wrdata output.txt v(clk) v(clk_out)
echo BENCH_DONE
.endc
.end
