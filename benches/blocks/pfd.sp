blocks bench, PFD reset pulse with the charge pump as load
* ----------------------------------------------------------------------------
* pfd.sp  PFD reset pulse with the charge pump as load
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* ref and fb through two kit inverters each: edges together at 0.5 ns, fb
* 20 ps late at 1.5 ns, fb 20 ps early at 2.5 ns
vref_source ref_source 0 pwl(0 0 0.49n 0 0.51n {vdd} 0.99n {vdd} 1.01n 0
+ 1.49n 0 1.51n {vdd} 1.99n {vdd} 2.01n 0 2.49n 0 2.51n {vdd} 2.99n {vdd} 3.01n 0)
vfb_source  fb_source  0 pwl(0 0 0.49n 0 0.51n {vdd} 0.99n {vdd} 1.01n 0
+ 1.51n 0 1.53n {vdd} 1.99n {vdd} 2.01n 0 2.47n 0 2.49n {vdd} 2.99n {vdd} 3.01n 0)
xref1 0 vdd_logic ref_source ref_mid INVx1_ASAP7_75t_R
xref2 0 vdd_logic ref_mid    ref     INVx1_ASAP7_75t_R
xfb1  0 vdd_logic fb_source  fb_mid  INVx1_ASAP7_75t_R
xfb2  0 vdd_logic fb_mid     fb      INVx1_ASAP7_75t_R

* PFD into the pump at code 20, the pump into the filter
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter
xpfd    vdd 0 ref fb up upb dn dnb pfd
xpump   vdd 0 up upb dn dnb vdd 0 0 vdd 0 vdd ib_pump vprop charge_pump
rdac    vdd ib_dac 30k
rgm     vdd ib_gm 30k

.options method=trap rshunt=1e8
.tran 1p 3.3n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(up) v(dn)
run
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
echo BENCH_DONE
.endc
.end
