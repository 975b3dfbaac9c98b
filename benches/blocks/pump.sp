blocks bench, charge pump current against code and output voltage
* ----------------------------------------------------------------------------
* pump.sp  Charge pump current against code and vprop
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

.param code=20 up=1 dn=0

vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* bias and filter
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter

* switch and code drivers
vset_up     set_up     0 {vdd*(1-up)}
vset_upb    set_upb    0 {vdd*up}
vset_dn     set_dn     0 {vdd*(1-dn)}
vset_dnb    set_dnb    0 {vdd*dn}
vset_enable set_enable 0 0
vset_c0     set_c0     0 {vdd*(1-(code-2*floor(code/2)))}
vset_c1     set_c1     0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vset_c2     set_c2     0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vset_c3     set_c3     0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vset_c4     set_c4     0 {vdd*(1-floor(code/16))}
xdrive_up     0 vdd_logic set_up     up     INVx1_ASAP7_75t_R
xdrive_upb    0 vdd_logic set_upb    upb    INVx1_ASAP7_75t_R
xdrive_dn     0 vdd_logic set_dn     dn     INVx1_ASAP7_75t_R
xdrive_dnb    0 vdd_logic set_dnb    dnb    INVx1_ASAP7_75t_R
xdrive_enable 0 vdd_logic set_enable enable INVx1_ASAP7_75t_R
xdrive_c0     0 vdd_logic set_c0     c0     INVx1_ASAP7_75t_R
xdrive_c1     0 vdd_logic set_c1     c1     INVx1_ASAP7_75t_R
xdrive_c2     0 vdd_logic set_c2     c2     INVx1_ASAP7_75t_R
xdrive_c3     0 vdd_logic set_c3     c3     INVx1_ASAP7_75t_R
xdrive_c4     0 vdd_logic set_c4     c4     INVx1_ASAP7_75t_R

* pump into the filter, vprop held against vcm
xpump  vdd 0 up upb dn dnb enable c0 c1 c2 c3 c4 ib_pump out charge_pump
vsense out vprop 0
vhold  vprop vcm 0

.options rshunt=1e8
.control
set num_threads=1
foreach code 1 4 8 12 16 20 24 28 31
  alterparam code=$code
  alterparam up=1
  alterparam dn=0
  reset
  dc vhold -0.1 0.1 0.1
  let amps = i(vsense)
  echo "pump up $code $&amps"
  alterparam up=0
  alterparam dn=1
  reset
  dc vhold -0.1 0.1 0.1
  let amps = -i(vsense)
  echo "pump down $code $&amps"
end
op
echo "pump vcm $&v(vcm)"
echo BENCH_DONE
.endc
.end
