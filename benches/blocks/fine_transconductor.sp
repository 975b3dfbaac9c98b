blocks bench, fine transconductor current against vprop
* ----------------------------------------------------------------------------
* fine_transconductor.sp  Fine transconductor current against vprop
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/integral_dac.spice"

.param code=512

vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* bias, filter and the pump at rest (code 20, disabled) as the bias loads
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter
vhold   vprop vcm 0
xpump   vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vdd ib_pump vprop charge_pump

* DAC bits through kit inverters; the inputs are active low, so a set level
* of vdd turns a cell on
vset_t0   set_t0   0 {floor(code/16) > 0 ? vdd : 0}
vset_t1   set_t1   0 {floor(code/16) > 1 ? vdd : 0}
vset_t2   set_t2   0 {floor(code/16) > 2 ? vdd : 0}
vset_t3   set_t3   0 {floor(code/16) > 3 ? vdd : 0}
vset_t4   set_t4   0 {floor(code/16) > 4 ? vdd : 0}
vset_t5   set_t5   0 {floor(code/16) > 5 ? vdd : 0}
vset_t6   set_t6   0 {floor(code/16) > 6 ? vdd : 0}
vset_t7   set_t7   0 {floor(code/16) > 7 ? vdd : 0}
vset_t8   set_t8   0 {floor(code/16) > 8 ? vdd : 0}
vset_t9   set_t9   0 {floor(code/16) > 9 ? vdd : 0}
vset_t10  set_t10  0 {floor(code/16) > 10 ? vdd : 0}
vset_t11  set_t11  0 {floor(code/16) > 11 ? vdd : 0}
vset_t12  set_t12  0 {floor(code/16) > 12 ? vdd : 0}
vset_t13  set_t13  0 {floor(code/16) > 13 ? vdd : 0}
vset_t14  set_t14  0 {floor(code/16) > 14 ? vdd : 0}
vset_t15  set_t15  0 {floor(code/16) > 15 ? vdd : 0}
vset_t16  set_t16  0 {floor(code/16) > 16 ? vdd : 0}
vset_t17  set_t17  0 {floor(code/16) > 17 ? vdd : 0}
vset_t18  set_t18  0 {floor(code/16) > 18 ? vdd : 0}
vset_t19  set_t19  0 {floor(code/16) > 19 ? vdd : 0}
vset_t20  set_t20  0 {floor(code/16) > 20 ? vdd : 0}
vset_t21  set_t21  0 {floor(code/16) > 21 ? vdd : 0}
vset_t22  set_t22  0 {floor(code/16) > 22 ? vdd : 0}
vset_t23  set_t23  0 {floor(code/16) > 23 ? vdd : 0}
vset_t24  set_t24  0 {floor(code/16) > 24 ? vdd : 0}
vset_t25  set_t25  0 {floor(code/16) > 25 ? vdd : 0}
vset_t26  set_t26  0 {floor(code/16) > 26 ? vdd : 0}
vset_t27  set_t27  0 {floor(code/16) > 27 ? vdd : 0}
vset_t28  set_t28  0 {floor(code/16) > 28 ? vdd : 0}
vset_t29  set_t29  0 {floor(code/16) > 29 ? vdd : 0}
vset_t30  set_t30  0 {floor(code/16) > 30 ? vdd : 0}
vset_t31  set_t31  0 {floor(code/16) > 31 ? vdd : 0}
vset_t32  set_t32  0 {floor(code/16) > 32 ? vdd : 0}
vset_t33  set_t33  0 {floor(code/16) > 33 ? vdd : 0}
vset_t34  set_t34  0 {floor(code/16) > 34 ? vdd : 0}
vset_t35  set_t35  0 {floor(code/16) > 35 ? vdd : 0}
vset_t36  set_t36  0 {floor(code/16) > 36 ? vdd : 0}
vset_t37  set_t37  0 {floor(code/16) > 37 ? vdd : 0}
vset_t38  set_t38  0 {floor(code/16) > 38 ? vdd : 0}
vset_t39  set_t39  0 {floor(code/16) > 39 ? vdd : 0}
vset_t40  set_t40  0 {floor(code/16) > 40 ? vdd : 0}
vset_t41  set_t41  0 {floor(code/16) > 41 ? vdd : 0}
vset_t42  set_t42  0 {floor(code/16) > 42 ? vdd : 0}
vset_t43  set_t43  0 {floor(code/16) > 43 ? vdd : 0}
vset_t44  set_t44  0 {floor(code/16) > 44 ? vdd : 0}
vset_t45  set_t45  0 {floor(code/16) > 45 ? vdd : 0}
vset_t46  set_t46  0 {floor(code/16) > 46 ? vdd : 0}
vset_t47  set_t47  0 {floor(code/16) > 47 ? vdd : 0}
vset_t48  set_t48  0 {floor(code/16) > 48 ? vdd : 0}
vset_t49  set_t49  0 {floor(code/16) > 49 ? vdd : 0}
vset_t50  set_t50  0 {floor(code/16) > 50 ? vdd : 0}
vset_t51  set_t51  0 {floor(code/16) > 51 ? vdd : 0}
vset_t52  set_t52  0 {floor(code/16) > 52 ? vdd : 0}
vset_t53  set_t53  0 {floor(code/16) > 53 ? vdd : 0}
vset_t54  set_t54  0 {floor(code/16) > 54 ? vdd : 0}
vset_t55  set_t55  0 {floor(code/16) > 55 ? vdd : 0}
vset_t56  set_t56  0 {floor(code/16) > 56 ? vdd : 0}
vset_t57  set_t57  0 {floor(code/16) > 57 ? vdd : 0}
vset_t58  set_t58  0 {floor(code/16) > 58 ? vdd : 0}
vset_t59  set_t59  0 {floor(code/16) > 59 ? vdd : 0}
vset_t60  set_t60  0 {floor(code/16) > 60 ? vdd : 0}
vset_t61  set_t61  0 {floor(code/16) > 61 ? vdd : 0}
vset_t62  set_t62  0 {floor(code/16) > 62 ? vdd : 0}
vset_b0   set_b0   0 {vdd*(floor(code/1)-2*floor(code/2))}
vset_b1   set_b1   0 {vdd*(floor(code/2)-2*floor(code/4))}
vset_b2   set_b2   0 {vdd*(floor(code/4)-2*floor(code/8))}
vset_b3   set_b3   0 {vdd*(floor(code/8)-2*floor(code/16))}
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
dc vhold -0.1 0.1 0.02
let amps = i(vtail_gm)
echo "gm $&amps"
echo BENCH_DONE
.endc
.end
