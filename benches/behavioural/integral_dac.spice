* ----------------------------------------------------------------------------
* integral_dac.spice  Behavioural integral DAC, 1 uA per LSB
* ----------------------------------------------------------------------------
* Not part of the product. Inputs are active low, as on the transistor DAC.
* Presents a diode of about 30 kOhm at ib.

.subckt integral_dac vdd vss ib
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ b0 b1 b2 b3 tail
rib vdd ib 30k
bdac vss tail i = 1e-6 * (16 * ((v(t0) < vdd/2) + (v(t1) < vdd/2) + (v(t2) < vdd/2) + (v(t3) < vdd/2) + (v(t4) < vdd/2) + (v(t5) < vdd/2) + (v(t6) < vdd/2) + (v(t7) < vdd/2) + (v(t8) < vdd/2) + (v(t9) < vdd/2) + (v(t10) < vdd/2) + (v(t11) < vdd/2) + (v(t12) < vdd/2) + (v(t13) < vdd/2) + (v(t14) < vdd/2) + (v(t15) < vdd/2) + (v(t16) < vdd/2) + (v(t17) < vdd/2) + (v(t18) < vdd/2) + (v(t19) < vdd/2) + (v(t20) < vdd/2) + (v(t21) < vdd/2) + (v(t22) < vdd/2) + (v(t23) < vdd/2) + (v(t24) < vdd/2) + (v(t25) < vdd/2) + (v(t26) < vdd/2) + (v(t27) < vdd/2) + (v(t28) < vdd/2) + (v(t29) < vdd/2) + (v(t30) < vdd/2) + (v(t31) < vdd/2) + (v(t32) < vdd/2) + (v(t33) < vdd/2) + (v(t34) < vdd/2) + (v(t35) < vdd/2) + (v(t36) < vdd/2) + (v(t37) < vdd/2) + (v(t38) < vdd/2) + (v(t39) < vdd/2) + (v(t40) < vdd/2) + (v(t41) < vdd/2) + (v(t42) < vdd/2) + (v(t43) < vdd/2) + (v(t44) < vdd/2) + (v(t45) < vdd/2) + (v(t46) < vdd/2) + (v(t47) < vdd/2) + (v(t48) < vdd/2) + (v(t49) < vdd/2) + (v(t50) < vdd/2) + (v(t51) < vdd/2) + (v(t52) < vdd/2) + (v(t53) < vdd/2) + (v(t54) < vdd/2) + (v(t55) < vdd/2) + (v(t56) < vdd/2) + (v(t57) < vdd/2) + (v(t58) < vdd/2) + (v(t59) < vdd/2) + (v(t60) < vdd/2) + (v(t61) < vdd/2) + (v(t62) < vdd/2))
+ + (v(b0) < vdd/2) + 2 * (v(b1) < vdd/2) + 4 * (v(b2) < vdd/2) + 8 * (v(b3) < vdd/2))
.ends integral_dac
