* ----------------------------------------------------------------------------
* integral_dac.spice  Integral DAC of the ring tail current
* ----------------------------------------------------------------------------

* Every t and b input is active low: a low level steers that cell into tail.
.subckt integral_dac vdd vss ib
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ b0 b1 b2 b3 tail

* ------------------------------ reference diode and base current
xbias vdd vss ib vbias tail dac_bias

* ------------------------------ thermometer cells
xt0    vdd vss vbias        t0   tail dac_unit_cell
xt1    vdd vss vbias        t1   tail dac_unit_cell
xt2    vdd vss vbias        t2   tail dac_unit_cell
xt3    vdd vss vbias        t3   tail dac_unit_cell
xt4    vdd vss vbias        t4   tail dac_unit_cell
xt5    vdd vss vbias        t5   tail dac_unit_cell
xt6    vdd vss vbias        t6   tail dac_unit_cell
xt7    vdd vss vbias        t7   tail dac_unit_cell
xt8    vdd vss vbias        t8   tail dac_unit_cell
xt9    vdd vss vbias        t9   tail dac_unit_cell
xt10   vdd vss vbias        t10  tail dac_unit_cell
xt11   vdd vss vbias        t11  tail dac_unit_cell
xt12   vdd vss vbias        t12  tail dac_unit_cell
xt13   vdd vss vbias        t13  tail dac_unit_cell
xt14   vdd vss vbias        t14  tail dac_unit_cell
xt15   vdd vss vbias        t15  tail dac_unit_cell
xt16   vdd vss vbias        t16  tail dac_unit_cell
xt17   vdd vss vbias        t17  tail dac_unit_cell
xt18   vdd vss vbias        t18  tail dac_unit_cell
xt19   vdd vss vbias        t19  tail dac_unit_cell
xt20   vdd vss vbias        t20  tail dac_unit_cell
xt21   vdd vss vbias        t21  tail dac_unit_cell
xt22   vdd vss vbias        t22  tail dac_unit_cell
xt23   vdd vss vbias        t23  tail dac_unit_cell
xt24   vdd vss vbias        t24  tail dac_unit_cell
xt25   vdd vss vbias        t25  tail dac_unit_cell
xt26   vdd vss vbias        t26  tail dac_unit_cell
xt27   vdd vss vbias        t27  tail dac_unit_cell
xt28   vdd vss vbias        t28  tail dac_unit_cell
xt29   vdd vss vbias        t29  tail dac_unit_cell
xt30   vdd vss vbias        t30  tail dac_unit_cell
xt31   vdd vss vbias        t31  tail dac_unit_cell
xt32   vdd vss vbias        t32  tail dac_unit_cell
xt33   vdd vss vbias        t33  tail dac_unit_cell
xt34   vdd vss vbias        t34  tail dac_unit_cell
xt35   vdd vss vbias        t35  tail dac_unit_cell
xt36   vdd vss vbias        t36  tail dac_unit_cell
xt37   vdd vss vbias        t37  tail dac_unit_cell
xt38   vdd vss vbias        t38  tail dac_unit_cell
xt39   vdd vss vbias        t39  tail dac_unit_cell
xt40   vdd vss vbias        t40  tail dac_unit_cell
xt41   vdd vss vbias        t41  tail dac_unit_cell
xt42   vdd vss vbias        t42  tail dac_unit_cell
xt43   vdd vss vbias        t43  tail dac_unit_cell
xt44   vdd vss vbias        t44  tail dac_unit_cell
xt45   vdd vss vbias        t45  tail dac_unit_cell
xt46   vdd vss vbias        t46  tail dac_unit_cell
xt47   vdd vss vbias        t47  tail dac_unit_cell
xt48   vdd vss vbias        t48  tail dac_unit_cell
xt49   vdd vss vbias        t49  tail dac_unit_cell
xt50   vdd vss vbias        t50  tail dac_unit_cell
xt51   vdd vss vbias        t51  tail dac_unit_cell
xt52   vdd vss vbias        t52  tail dac_unit_cell
xt53   vdd vss vbias        t53  tail dac_unit_cell
xt54   vdd vss vbias        t54  tail dac_unit_cell
xt55   vdd vss vbias        t55  tail dac_unit_cell
xt56   vdd vss vbias        t56  tail dac_unit_cell
xt57   vdd vss vbias        t57  tail dac_unit_cell
xt58   vdd vss vbias        t58  tail dac_unit_cell
xt59   vdd vss vbias        t59  tail dac_unit_cell
xt60   vdd vss vbias        t60  tail dac_unit_cell
xt61   vdd vss vbias        t61  tail dac_unit_cell
xt62   vdd vss vbias        t62  tail dac_unit_cell

* ------------------------------ binary cells
* Weights 2, 4 and 8 are repeated 1 LSB cells, never m=, so each cell keeps its own offset.
xb0_0   vdd vss vbias b0  tail dac_binary_cell
xb1_0   vdd vss vbias b1  tail dac_binary_cell
xb1_1   vdd vss vbias b1  tail dac_binary_cell
xb2_0   vdd vss vbias b2  tail dac_binary_cell
xb2_1   vdd vss vbias b2  tail dac_binary_cell
xb2_2   vdd vss vbias b2  tail dac_binary_cell
xb2_3   vdd vss vbias b2  tail dac_binary_cell
xb3_0   vdd vss vbias b3  tail dac_binary_cell
xb3_1   vdd vss vbias b3  tail dac_binary_cell
xb3_2   vdd vss vbias b3  tail dac_binary_cell
xb3_3   vdd vss vbias b3  tail dac_binary_cell
xb3_4   vdd vss vbias b3  tail dac_binary_cell
xb3_5   vdd vss vbias b3  tail dac_binary_cell
xb3_6   vdd vss vbias b3  tail dac_binary_cell
xb3_7   vdd vss vbias b3  tail dac_binary_cell
.ends integral_dac
