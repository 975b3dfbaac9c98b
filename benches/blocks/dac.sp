blocks bench, integral DAC current against code
* ----------------------------------------------------------------------------
* dac.sp  Integral DAC current against code
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/integral_dac.spice"


vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* bias, filter and the pump at rest (code 20, disabled) as the bias loads
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter
xpump   vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vdd ib_pump vprop charge_pump

* DAC bits through kit inverters from the code, a voltage swept in DC; the
* inputs are active low, so a set level of vdd turns a cell on
vcode code 0 512
bset_t0   set_t0   0 v = v(code) > 15.5 ? {vdd} : 0
bset_t1   set_t1   0 v = v(code) > 31.5 ? {vdd} : 0
bset_t2   set_t2   0 v = v(code) > 47.5 ? {vdd} : 0
bset_t3   set_t3   0 v = v(code) > 63.5 ? {vdd} : 0
bset_t4   set_t4   0 v = v(code) > 79.5 ? {vdd} : 0
bset_t5   set_t5   0 v = v(code) > 95.5 ? {vdd} : 0
bset_t6   set_t6   0 v = v(code) > 111.5 ? {vdd} : 0
bset_t7   set_t7   0 v = v(code) > 127.5 ? {vdd} : 0
bset_t8   set_t8   0 v = v(code) > 143.5 ? {vdd} : 0
bset_t9   set_t9   0 v = v(code) > 159.5 ? {vdd} : 0
bset_t10  set_t10  0 v = v(code) > 175.5 ? {vdd} : 0
bset_t11  set_t11  0 v = v(code) > 191.5 ? {vdd} : 0
bset_t12  set_t12  0 v = v(code) > 207.5 ? {vdd} : 0
bset_t13  set_t13  0 v = v(code) > 223.5 ? {vdd} : 0
bset_t14  set_t14  0 v = v(code) > 239.5 ? {vdd} : 0
bset_t15  set_t15  0 v = v(code) > 255.5 ? {vdd} : 0
bset_t16  set_t16  0 v = v(code) > 271.5 ? {vdd} : 0
bset_t17  set_t17  0 v = v(code) > 287.5 ? {vdd} : 0
bset_t18  set_t18  0 v = v(code) > 303.5 ? {vdd} : 0
bset_t19  set_t19  0 v = v(code) > 319.5 ? {vdd} : 0
bset_t20  set_t20  0 v = v(code) > 335.5 ? {vdd} : 0
bset_t21  set_t21  0 v = v(code) > 351.5 ? {vdd} : 0
bset_t22  set_t22  0 v = v(code) > 367.5 ? {vdd} : 0
bset_t23  set_t23  0 v = v(code) > 383.5 ? {vdd} : 0
bset_t24  set_t24  0 v = v(code) > 399.5 ? {vdd} : 0
bset_t25  set_t25  0 v = v(code) > 415.5 ? {vdd} : 0
bset_t26  set_t26  0 v = v(code) > 431.5 ? {vdd} : 0
bset_t27  set_t27  0 v = v(code) > 447.5 ? {vdd} : 0
bset_t28  set_t28  0 v = v(code) > 463.5 ? {vdd} : 0
bset_t29  set_t29  0 v = v(code) > 479.5 ? {vdd} : 0
bset_t30  set_t30  0 v = v(code) > 495.5 ? {vdd} : 0
bset_t31  set_t31  0 v = v(code) > 511.5 ? {vdd} : 0
bset_t32  set_t32  0 v = v(code) > 527.5 ? {vdd} : 0
bset_t33  set_t33  0 v = v(code) > 543.5 ? {vdd} : 0
bset_t34  set_t34  0 v = v(code) > 559.5 ? {vdd} : 0
bset_t35  set_t35  0 v = v(code) > 575.5 ? {vdd} : 0
bset_t36  set_t36  0 v = v(code) > 591.5 ? {vdd} : 0
bset_t37  set_t37  0 v = v(code) > 607.5 ? {vdd} : 0
bset_t38  set_t38  0 v = v(code) > 623.5 ? {vdd} : 0
bset_t39  set_t39  0 v = v(code) > 639.5 ? {vdd} : 0
bset_t40  set_t40  0 v = v(code) > 655.5 ? {vdd} : 0
bset_t41  set_t41  0 v = v(code) > 671.5 ? {vdd} : 0
bset_t42  set_t42  0 v = v(code) > 687.5 ? {vdd} : 0
bset_t43  set_t43  0 v = v(code) > 703.5 ? {vdd} : 0
bset_t44  set_t44  0 v = v(code) > 719.5 ? {vdd} : 0
bset_t45  set_t45  0 v = v(code) > 735.5 ? {vdd} : 0
bset_t46  set_t46  0 v = v(code) > 751.5 ? {vdd} : 0
bset_t47  set_t47  0 v = v(code) > 767.5 ? {vdd} : 0
bset_t48  set_t48  0 v = v(code) > 783.5 ? {vdd} : 0
bset_t49  set_t49  0 v = v(code) > 799.5 ? {vdd} : 0
bset_t50  set_t50  0 v = v(code) > 815.5 ? {vdd} : 0
bset_t51  set_t51  0 v = v(code) > 831.5 ? {vdd} : 0
bset_t52  set_t52  0 v = v(code) > 847.5 ? {vdd} : 0
bset_t53  set_t53  0 v = v(code) > 863.5 ? {vdd} : 0
bset_t54  set_t54  0 v = v(code) > 879.5 ? {vdd} : 0
bset_t55  set_t55  0 v = v(code) > 895.5 ? {vdd} : 0
bset_t56  set_t56  0 v = v(code) > 911.5 ? {vdd} : 0
bset_t57  set_t57  0 v = v(code) > 927.5 ? {vdd} : 0
bset_t58  set_t58  0 v = v(code) > 943.5 ? {vdd} : 0
bset_t59  set_t59  0 v = v(code) > 959.5 ? {vdd} : 0
bset_t60  set_t60  0 v = v(code) > 975.5 ? {vdd} : 0
bset_t61  set_t61  0 v = v(code) > 991.5 ? {vdd} : 0
bset_t62  set_t62  0 v = v(code) > 1007.5 ? {vdd} : 0
bset_b0   set_b0   0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bset_b1   set_b1   0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bset_b2   set_b2   0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bset_b3   set_b3   0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
xdrive_t0   0 vdd_logic set_t0   t0   INVx1_ASAP7_75t_R
xdrive_t1   0 vdd_logic set_t1   t1   INVx1_ASAP7_75t_R
xdrive_t2   0 vdd_logic set_t2   t2   INVx1_ASAP7_75t_R
xdrive_t3   0 vdd_logic set_t3   t3   INVx1_ASAP7_75t_R
xdrive_t4   0 vdd_logic set_t4   t4   INVx1_ASAP7_75t_R
xdrive_t5   0 vdd_logic set_t5   t5   INVx1_ASAP7_75t_R
xdrive_t6   0 vdd_logic set_t6   t6   INVx1_ASAP7_75t_R
xdrive_t7   0 vdd_logic set_t7   t7   INVx1_ASAP7_75t_R
xdrive_t8   0 vdd_logic set_t8   t8   INVx1_ASAP7_75t_R
xdrive_t9   0 vdd_logic set_t9   t9   INVx1_ASAP7_75t_R
xdrive_t10  0 vdd_logic set_t10  t10  INVx1_ASAP7_75t_R
xdrive_t11  0 vdd_logic set_t11  t11  INVx1_ASAP7_75t_R
xdrive_t12  0 vdd_logic set_t12  t12  INVx1_ASAP7_75t_R
xdrive_t13  0 vdd_logic set_t13  t13  INVx1_ASAP7_75t_R
xdrive_t14  0 vdd_logic set_t14  t14  INVx1_ASAP7_75t_R
xdrive_t15  0 vdd_logic set_t15  t15  INVx1_ASAP7_75t_R
xdrive_t16  0 vdd_logic set_t16  t16  INVx1_ASAP7_75t_R
xdrive_t17  0 vdd_logic set_t17  t17  INVx1_ASAP7_75t_R
xdrive_t18  0 vdd_logic set_t18  t18  INVx1_ASAP7_75t_R
xdrive_t19  0 vdd_logic set_t19  t19  INVx1_ASAP7_75t_R
xdrive_t20  0 vdd_logic set_t20  t20  INVx1_ASAP7_75t_R
xdrive_t21  0 vdd_logic set_t21  t21  INVx1_ASAP7_75t_R
xdrive_t22  0 vdd_logic set_t22  t22  INVx1_ASAP7_75t_R
xdrive_t23  0 vdd_logic set_t23  t23  INVx1_ASAP7_75t_R
xdrive_t24  0 vdd_logic set_t24  t24  INVx1_ASAP7_75t_R
xdrive_t25  0 vdd_logic set_t25  t25  INVx1_ASAP7_75t_R
xdrive_t26  0 vdd_logic set_t26  t26  INVx1_ASAP7_75t_R
xdrive_t27  0 vdd_logic set_t27  t27  INVx1_ASAP7_75t_R
xdrive_t28  0 vdd_logic set_t28  t28  INVx1_ASAP7_75t_R
xdrive_t29  0 vdd_logic set_t29  t29  INVx1_ASAP7_75t_R
xdrive_t30  0 vdd_logic set_t30  t30  INVx1_ASAP7_75t_R
xdrive_t31  0 vdd_logic set_t31  t31  INVx1_ASAP7_75t_R
xdrive_t32  0 vdd_logic set_t32  t32  INVx1_ASAP7_75t_R
xdrive_t33  0 vdd_logic set_t33  t33  INVx1_ASAP7_75t_R
xdrive_t34  0 vdd_logic set_t34  t34  INVx1_ASAP7_75t_R
xdrive_t35  0 vdd_logic set_t35  t35  INVx1_ASAP7_75t_R
xdrive_t36  0 vdd_logic set_t36  t36  INVx1_ASAP7_75t_R
xdrive_t37  0 vdd_logic set_t37  t37  INVx1_ASAP7_75t_R
xdrive_t38  0 vdd_logic set_t38  t38  INVx1_ASAP7_75t_R
xdrive_t39  0 vdd_logic set_t39  t39  INVx1_ASAP7_75t_R
xdrive_t40  0 vdd_logic set_t40  t40  INVx1_ASAP7_75t_R
xdrive_t41  0 vdd_logic set_t41  t41  INVx1_ASAP7_75t_R
xdrive_t42  0 vdd_logic set_t42  t42  INVx1_ASAP7_75t_R
xdrive_t43  0 vdd_logic set_t43  t43  INVx1_ASAP7_75t_R
xdrive_t44  0 vdd_logic set_t44  t44  INVx1_ASAP7_75t_R
xdrive_t45  0 vdd_logic set_t45  t45  INVx1_ASAP7_75t_R
xdrive_t46  0 vdd_logic set_t46  t46  INVx1_ASAP7_75t_R
xdrive_t47  0 vdd_logic set_t47  t47  INVx1_ASAP7_75t_R
xdrive_t48  0 vdd_logic set_t48  t48  INVx1_ASAP7_75t_R
xdrive_t49  0 vdd_logic set_t49  t49  INVx1_ASAP7_75t_R
xdrive_t50  0 vdd_logic set_t50  t50  INVx1_ASAP7_75t_R
xdrive_t51  0 vdd_logic set_t51  t51  INVx1_ASAP7_75t_R
xdrive_t52  0 vdd_logic set_t52  t52  INVx1_ASAP7_75t_R
xdrive_t53  0 vdd_logic set_t53  t53  INVx1_ASAP7_75t_R
xdrive_t54  0 vdd_logic set_t54  t54  INVx1_ASAP7_75t_R
xdrive_t55  0 vdd_logic set_t55  t55  INVx1_ASAP7_75t_R
xdrive_t56  0 vdd_logic set_t56  t56  INVx1_ASAP7_75t_R
xdrive_t57  0 vdd_logic set_t57  t57  INVx1_ASAP7_75t_R
xdrive_t58  0 vdd_logic set_t58  t58  INVx1_ASAP7_75t_R
xdrive_t59  0 vdd_logic set_t59  t59  INVx1_ASAP7_75t_R
xdrive_t60  0 vdd_logic set_t60  t60  INVx1_ASAP7_75t_R
xdrive_t61  0 vdd_logic set_t61  t61  INVx1_ASAP7_75t_R
xdrive_t62  0 vdd_logic set_t62  t62  INVx1_ASAP7_75t_R
xdrive_b0   0 vdd_logic set_b0   b0   INVx1_ASAP7_75t_R
xdrive_b1   0 vdd_logic set_b1   b1   INVx1_ASAP7_75t_R
xdrive_b2   0 vdd_logic set_b2   b2   INVx1_ASAP7_75t_R
xdrive_b3   0 vdd_logic set_b3   b3   INVx1_ASAP7_75t_R

* DAC and fine transconductor into the ring tail, held at its running level
xdac vdd 0 ib_dac
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ b0 b1 b2 b3 tail_dac integral_dac
xgm  vdd 0 vprop vcm ib_gm tail_gm fine_transconductor
vtail_dac tail_dac 0 @TAIL@
vtail_gm  tail_gm  0 @TAIL@

.options rshunt=1e8
.control
set num_threads=1
dc vcode 0 1023 1023
let amps = i(vtail_dac)
echo "dac ends $&amps"
dc vcode 15 16 1
let amps = i(vtail_dac)
echo "dac unit $&amps"
dc vcode 511 512 1
let amps = i(vtail_dac)
echo "dac middle $&amps"
echo BENCH_DONE
.endc
.end
