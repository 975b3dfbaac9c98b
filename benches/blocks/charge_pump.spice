charge pump: currents against vprop, code range and static offset with the PFD
* ----------------------------------------------------------------------------
* charge_pump.spice  Charge pump characterisation testbench
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------- DC pump
* The bias sinks for the DAC and transconductor draw from vdd. vprop is held
* at vcm plus the vforce offset, so i(vforce) is the pump's output current.
xbias   vdd 0 ib_pump vdd vdd vcm bias
xpump   vdd 0 up upb dn dnb pump_enable icp0 icp1 icp2 icp3 icp4 ib_pump vprop charge_pump
vforce  vprop vcm dc 0

* static controls through kit inverters, code 20, pump enabled and idle;
* the pump with the PFD shares the code and enable
vset_icp0        set_icp0        0 {vdd}
vset_icp1        set_icp1        0 {vdd}
vset_icp2        set_icp2        0 0
vset_icp3        set_icp3        0 {vdd}
vset_icp4        set_icp4        0 0
vset_pump_enable set_pump_enable 0 0
vset_up          set_up          0 {vdd}
vset_upb         set_upb         0 0
vset_dn          set_dn          0 {vdd}
vset_dnb         set_dnb         0 0
xdrive_icp0        0 vdd set_icp0        icp0        INVx1_ASAP7_75t_R
xdrive_icp1        0 vdd set_icp1        icp1        INVx1_ASAP7_75t_R
xdrive_icp2        0 vdd set_icp2        icp2        INVx1_ASAP7_75t_R
xdrive_icp3        0 vdd set_icp3        icp3        INVx1_ASAP7_75t_R
xdrive_icp4        0 vdd set_icp4        icp4        INVx1_ASAP7_75t_R
xdrive_pump_enable 0 vdd set_pump_enable pump_enable INVx1_ASAP7_75t_R
xdrive_up          0 vdd set_up          up          INVx1_ASAP7_75t_R
xdrive_upb         0 vdd set_upb         upb         INVx1_ASAP7_75t_R
xdrive_dn          0 vdd set_dn          dn          INVx1_ASAP7_75t_R
xdrive_dnb         0 vdd set_dnb         dnb         INVx1_ASAP7_75t_R

* ---------------------------------------------------------------- pump with PFD
* Reference edges every 4 ns. fb follows ref by 0 ps at 1 and 5 ns and by
* 10 ps at 9 ns, and the net charge is taken over the cycles at 5 and 9 ns.
xbias2  vdd 0 ib_pump2 vdd vdd vcm2 bias
xpfd    vdd 0 ref fb up2 upb2 dn2 dnb2 pfd
xpump2  vdd 0 up2 upb2 dn2 dnb2 pump_enable icp0 icp1 icp2 icp3 icp4 ib_pump2 pump_out charge_pump
vsense  pump_out vprop2 dc 0
xfilter 0 vprop2 vcm2 proportional_filter

vref_in ref_in 0 pwl(0 {vdd} 0.98n {vdd} 1n 0 2.98n 0 3n {vdd}
+ 4.98n {vdd} 5n 0 6.98n 0 7n {vdd} 8.98n {vdd} 9n 0 10.98n 0 11n {vdd})
vfb_in  fb_in  0 pwl(0 {vdd} 0.98n {vdd} 1n 0 2.98n 0 3n {vdd}
+ 4.98n {vdd} 5n 0 6.98n 0 7n {vdd} 8.99n {vdd} 9.01n 0 10.98n 0 11n {vdd})
xdrive_ref 0 vdd ref_in ref INVx1_ASAP7_75t_R
xdrive_fb  0 vdd fb_in  fb  INVx1_ASAP7_75t_R

.options method=trap rshunt=1e9
.control
op
let supply = v(vdd)
set high = $&supply

* code 20 at vcm -100, 0 and +100 mV
alter vset_up dc=0
alter vset_upb dc=$high
dc vforce -0.1 0.1 0.1
let up_low = 1e6 * i(vforce)[0]
let up_vcm = 1e6 * i(vforce)[1]
let up_high = 1e6 * i(vforce)[2]
set up_low = $&up_low
set up_vcm = $&up_vcm
set up_high = $&up_high
alter vset_up dc=$high
alter vset_upb dc=0
alter vset_dn dc=0
alter vset_dnb dc=$high
dc vforce -0.1 0.1 0.1
let up_ua_low = $up_low
let up_ua_vcm = $up_vcm
let up_ua_high = $up_high
let down_ua_low = -1e6 * i(vforce)[0]
let down_ua_vcm = -1e6 * i(vforce)[1]
let down_ua_high = -1e6 * i(vforce)[2]
let mismatch_pct_low = 200 * (up_ua_low - down_ua_low) / (up_ua_low + down_ua_low)
let mismatch_pct_vcm = 200 * (up_ua_vcm - down_ua_vcm) / (up_ua_vcm + down_ua_vcm)
let mismatch_pct_high = 200 * (up_ua_high - down_ua_high) / (up_ua_high + down_ua_high)
print up_ua_low
print up_ua_vcm
print up_ua_high
print down_ua_low
print down_ua_vcm
print down_ua_high
print mismatch_pct_low
print mismatch_pct_vcm
print mismatch_pct_high

* ends of the code range at vcm, down then up
alter vset_icp2 dc=$high
alter vset_icp4 dc=$high
alter vset_icp0 dc=0
dc vforce 0 0 1
let down_ua_code1 = -1e6 * i(vforce)
print down_ua_code1
alter vset_up dc=0
alter vset_upb dc=$high
alter vset_dn dc=$high
alter vset_dnb dc=0
dc vforce 0 0 1
let up_ua_code1 = 1e6 * i(vforce)
print up_ua_code1
alter vset_icp1 dc=0
alter vset_icp2 dc=0
alter vset_icp3 dc=0
alter vset_icp4 dc=0
dc vforce 0 0 1
let up_ua_code31 = 1e6 * i(vforce)
print up_ua_code31
alter vset_up dc=$high
alter vset_upb dc=0
alter vset_dn dc=0
alter vset_dnb dc=$high
dc vforce 0 0 1
let down_ua_code31 = -1e6 * i(vforce)
print down_ua_code31

* static offset at code 20: fb time against ref at which a cycle's net charge is zero
alter vset_icp0 dc=$high
alter vset_icp1 dc=$high
alter vset_icp3 dc=$high
alter vset_dn dc=$high
alter vset_dnb dc=0
tran 1p 12.5n 0 1p
meas tran charge_aligned integ i(vsense) from=4.5n to=8.5n
meas tran charge_late integ i(vsense) from=8.5n to=12.5n
let pump_offset_ps = -10 * charge_aligned / (charge_late - charge_aligned)
print pump_offset_ps
echo BENCH_DONE
.endc
.end
