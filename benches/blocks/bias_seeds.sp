blocks bench, bias unit currents with the pump and transconductor they feed
* ----------------------------------------------------------------------------
* bias_seeds.sp  Unit currents, pump current and transconductor slope
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

.param up=1 dn=0

vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* bias with an ammeter on each unit current
xbias          vdd 0 bias_pump bias_dac bias_gm vcm bias
vmeasure_pump  ib_pump bias_pump 0
vmeasure_dac   ib_dac  bias_dac  0
vmeasure_gm    ib_gm   bias_gm   0
xfilter        0 vprop vcm proportional_filter

* pump at code 20, up or down, into vprop held at vcm
vset_up     set_up     0 {vdd*(1-up)}
vset_upb    set_upb    0 {vdd*up}
vset_dn     set_dn     0 {vdd*(1-dn)}
vset_dnb    set_dnb    0 {vdd*dn}
vset_enable set_enable 0 0
vset_c0     set_c0     0 {vdd}
vset_c1     set_c1     0 {vdd}
vset_c2     set_c2     0 0
vset_c3     set_c3     0 {vdd}
vset_c4     set_c4     0 0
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
xpump  vdd 0 up upb dn dnb enable c0 c1 c2 c3 c4 ib_pump out charge_pump
vsense out vprop 0
vhold  vprop vcm 0

* DAC bias and fine transconductor into the ring tail, held at its running level
xdac_bias vdd 0 ib_dac vbias tail_dac dac_bias
xgm       vdd 0 vprop vcm ib_gm tail_gm fine_transconductor
vtail_dac tail_dac 0 @TAIL@
vtail_gm  tail_gm  0 @TAIL@

.options rshunt=1e9
.control
set num_threads=1
op
let amps = i(vsense)
echo "seed pump up $&amps"
alterparam up=0
alterparam dn=1
reset
op
let amps = -i(vsense)
echo "seed pump down $&amps"
alterparam dn=0
reset
dc vhold -0.02 0.02 0.02
let amps = i(vtail_gm)
echo "seed gm $&amps"
let pump_unit = i(vmeasure_pump)[1]
let dac_unit = i(vmeasure_dac)[1]
let gm_unit = i(vmeasure_gm)[1]
let base = i(vtail_dac)[1]
echo "seed units $&pump_unit $&dac_unit $&gm_unit"
echo "seed base $&base"
echo BENCH_DONE
.endc
.end
