blocks bench, bang-bang detector offset and settling
* ----------------------------------------------------------------------------
* bang_bang_detector.sp  Bang-bang detector offset and settling
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* ref, fb and fbb through two kit inverters each; fb moves against ref from
* one 1 ns cycle to the next
vref_source ref_source 0 @REF_SOURCE@
vfb_source  fb_source  0 @FB_SOURCE@
vfbb_source fbb_source 0 @FBB_SOURCE@
xref1 0 vdd_logic ref_source ref_mid INVx1_ASAP7_75t_R
xref2 0 vdd_logic ref_mid    ref     INVx1_ASAP7_75t_R
xfb1  0 vdd_logic fb_source  fb_mid  INVx1_ASAP7_75t_R
xfb2  0 vdd_logic fb_mid     fb      INVx1_ASAP7_75t_R
xfbb1 0 vdd_logic fbb_source fbb_mid INVx1_ASAP7_75t_R
xfbb2 0 vdd_logic fbb_mid    fbb     INVx1_ASAP7_75t_R

* detector into the logic's input inverters, the PFD beside it on ref and fb
xbbpd  vdd 0 ref fb fbb early late bang_bang_detector
xpfd   vdd 0 ref fb up upb dn dnb pfd
xearly 0 vdd_logic early early_load INVx1_ASAP7_75t_R
xlate  0 vdd_logic late  late_load  INVx1_ASAP7_75t_R

.options method=trap rshunt=1e8
.tran 1p @STOP@ 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(early)
run
wrdata bbpd.txt v(ref) v(fb) v(early)
echo BENCH_DONE
.endc
.end
