* ----------------------------------------------------------------------------
* clock_generator.spice  Analog top level of the clock generator
* ----------------------------------------------------------------------------
* The logic (integral path, sequencer, registers) drives the buses below from
* outside this cell. Band code rises as frequency falls.

.subckt clock_generator vdd vss ref clk_out
+ band0 band1 band2 band3 band4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ b0 b1 b2 b3
+ icp0 icp1 icp2 icp3 icp4 pump_enable
+ n0 n1 n2 n3 n4 sel0 sel1
+ bbpd_early bbpd_late fb_out

* bias and proportional path
xbias    vdd vss ib_pump ib_dac ib_gm vcm bias
xfilter  vss vprop vcm proportional_filter
xpfd     vdd vss ref fb up upb dn dnb pfd
xpump    vdd vss up upb dn dnb pump_enable icp0 icp1 icp2 icp3 icp4 ib_pump vprop charge_pump
xgm      vdd vss vprop vcm ib_gm tail fine_transconductor

* integral path
xbbpd    vdd vss ref fb fbb bbpd_early bbpd_late bang_bang_detector
xdac     vdd vss ib_dac
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ b0 b1 b2 b3 tail integral_dac

* oscillator and dividers
xring    vdd vss tail band0 band1 band2 band3 band4 clk clkb ring_oscillator
xdivider vdd vss clk clkb n0 n1 n2 n3 n4 fb fbb feedback_divider
xoutdiv  vdd vss clk clkb sel0 sel1 divided output_divider
xoutbuf  vdd vss divided clk_out output_buffer

* fb to the logic's counters
* Two kit inverters keep the wire to the logic off the node that the PFD and
* the detector sample.
xfb_buffer1 vss vdd fb fb_mid INVx1_ASAP7_75t_R
xfb_buffer2 vss vdd fb_mid fb_out INVx1_ASAP7_75t_R
.ends clock_generator
