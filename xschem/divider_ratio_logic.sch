v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* divider_ratio_logic.sch  Program bits of the divider for each half period
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clock}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=n0}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=n1}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=n2}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=n4}
C {opin.sym} -300 10 0 0 {name=p8 lab=program0}
C {opin.sym} -300 40 0 0 {name=p9 lab=program1}
C {opin.sym} -300 70 0 0 {name=p10 lab=extend_b}
T {Odd-half latch, toggles on each modulus pulse for odd ratios} -40 -90 0 0 0.4 0.4 {}
T {nfin=1: static logic, minimum size} -20 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=odd_sample}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=odd_half}
T {nfin=1: clears odd_half for even ratios} 440 50 0 0 0.2 0.2 {}
C {nfet.sym} 460 0 0 0 {name=NN2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=odd_sample}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=n0_b}
T {nfin=1: static logic, minimum size} 900 50 0 0 0.2 0.2 {}
C {pfet.sym} 920 0 0 0 {name=NP1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 940 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 940 30 0 1 {name=l10 lab=odd_pullup}
C {lab_pin.sym} 940 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l12 lab=odd_half}
T {nfin=1: static logic, minimum size} 1360 50 0 0 0.2 0.2 {}
C {pfet.sym} 1380 0 0 0 {name=NP2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l13 lab=odd_pullup}
C {lab_pin.sym} 1400 30 0 1 {name=l14 lab=odd_gate}
C {lab_pin.sym} 1400 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1360 0 0 0 {name=l16 lab=n0_b}
T {nfin=1: clocked end of the pull-up} 1820 50 0 0 0.2 0.2 {}
C {pfet.sym} 1840 0 0 0 {name=NP3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1860 -30 0 1 {name=l17 lab=odd_gate}
C {lab_pin.sym} 1860 30 0 1 {name=l18 lab=odd_sample}
C {lab_pin.sym} 1860 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=clock}
T {Evaluate and output} -40 170 0 0 0.4 0.4 {}
T {nfin=1: precharge, one pulse per half period} -20 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=NP4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=odd_eval}
C {lab_pin.sym} 20 260 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=clock}
T {nfin=2: evaluate stack, beats the keeper} 440 310 0 0 0.2 0.2 {}
C {nfet.sym} 460 260 0 0 {name=NN3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 230 0 1 {name=l25 lab=odd_eval}
C {lab_pin.sym} 480 290 0 1 {name=l26 lab=odd_eval_foot}
C {lab_pin.sym} 480 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l28 lab=odd_sample}
T {nfin=2: evaluate stack, beats the keeper} 900 310 0 0 0.2 0.2 {}
C {nfet.sym} 920 260 0 0 {name=NN4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 940 230 0 1 {name=l29 lab=odd_eval_foot}
C {lab_pin.sym} 940 290 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 940 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 900 260 0 0 {name=l32 lab=clock}
T {nfin=1: rvt keeper, holds odd_eval while odd_half is low, evaluate stack overpowers it} 1360 310 0 0 0.2 0.2 {}
C {pfet.sym} 1380 260 0 0 {name=NP5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1400 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1400 290 0 1 {name=l34 lab=odd_eval}
C {lab_pin.sym} 1400 260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1360 260 0 0 {name=l36 lab=odd_half}
T {nfin=1: output stage} 1820 310 0 0 0.2 0.2 {}
C {pfet.sym} 1840 260 0 0 {name=NP6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1860 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1860 290 0 1 {name=l38 lab=odd_half}
C {lab_pin.sym} 1860 260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=l40 lab=odd_eval}
T {nfin=1: output stage} -20 570 0 0 0.2 0.2 {}
C {nfet.sym} 0 520 0 0 {name=NN5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=odd_half}
C {lab_pin.sym} 20 550 0 1 {name=l42 lab=odd_foot}
C {lab_pin.sym} 20 520 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=clock}
T {nfin=1: output stage} 440 570 0 0 0.2 0.2 {}
C {nfet.sym} 460 520 0 0 {name=NN6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 490 0 1 {name=l45 lab=odd_foot}
C {lab_pin.sym} 480 550 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 480 520 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l48 lab=odd_eval}
T {Ratio bit complements} -40 690 0 0 0.4 0.4 {}
T {nfin=1: static input} -20 830 0 0 0.2 0.2 {}
C {pfet.sym} 0 780 0 0 {name=NP7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l50 lab=n0_b}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l52 lab=n0}
T {nfin=1: static input} 440 830 0 0 0.2 0.2 {}
C {nfet.sym} 460 780 0 0 {name=NN7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 750 0 1 {name=l53 lab=n0_b}
C {lab_pin.sym} 480 810 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 480 780 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l56 lab=n0}
T {nfin=1: select of the program0 mux} 900 830 0 0 0.2 0.2 {}
C {pfet.sym} 920 780 0 0 {name=NP8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 940 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 940 810 0 1 {name=l58 lab=odd_half_b}
C {lab_pin.sym} 940 780 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 900 780 0 0 {name=l60 lab=odd_half}
T {nfin=1: select of the program0 mux} 1360 830 0 0 0.2 0.2 {}
C {nfet.sym} 1380 780 0 0 {name=NN8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1400 750 0 1 {name=l61 lab=odd_half_b}
C {lab_pin.sym} 1400 810 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1400 780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1360 780 0 0 {name=l64 lab=odd_half}
T {nfin=1: static input} 1820 830 0 0 0.2 0.2 {}
C {pfet.sym} 1840 780 0 0 {name=NP9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1860 750 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1860 810 0 1 {name=l66 lab=n1_b}
C {lab_pin.sym} 1860 780 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 780 0 0 {name=l68 lab=n1}
T {nfin=1: static input} -20 1090 0 0 0.2 0.2 {}
C {nfet.sym} 0 1040 0 0 {name=NN9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1010 0 1 {name=l69 lab=n1_b}
C {lab_pin.sym} 20 1070 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l72 lab=n1}
T {nfin=1: static input} 440 1090 0 0 0.2 0.2 {}
C {pfet.sym} 460 1040 0 0 {name=NP10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1010 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 480 1070 0 1 {name=l74 lab=n2_b}
C {lab_pin.sym} 480 1040 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 440 1040 0 0 {name=l76 lab=n2}
T {nfin=1: static input} 900 1090 0 0 0.2 0.2 {}
C {nfet.sym} 920 1040 0 0 {name=NN10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 940 1010 0 1 {name=l77 lab=n2_b}
C {lab_pin.sym} 940 1070 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 940 1040 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 900 1040 0 0 {name=l80 lab=n2}
T {program0 = n1 XOR odd_half} -40 1210 0 0 0.4 0.4 {}
T {nfin=1: pass gate, settles within two fin periods} -20 1350 0 0 0.2 0.2 {}
C {nfet.sym} 0 1300 0 0 {name=NN11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=n1}
C {lab_pin.sym} 20 1330 0 1 {name=l82 lab=program0}
C {lab_pin.sym} 20 1300 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l84 lab=odd_half_b}
T {nfin=1: pass gate, settles within two fin periods} 440 1350 0 0 0.2 0.2 {}
C {pfet.sym} 460 1300 0 0 {name=NP11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 1270 0 1 {name=l85 lab=program0}
C {lab_pin.sym} 480 1330 0 1 {name=l86 lab=n1}
C {lab_pin.sym} 480 1300 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 440 1300 0 0 {name=l88 lab=odd_half}
T {nfin=1: pass gate, settles within two fin periods} 900 1350 0 0 0.2 0.2 {}
C {nfet.sym} 920 1300 0 0 {name=NN12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 940 1270 0 1 {name=l89 lab=n1_b}
C {lab_pin.sym} 940 1330 0 1 {name=l90 lab=program0}
C {lab_pin.sym} 940 1300 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 900 1300 0 0 {name=l92 lab=odd_half}
T {nfin=1: pass gate, settles within two fin periods} 1360 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1380 1300 0 0 {name=NP12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1400 1270 0 1 {name=l93 lab=program0}
C {lab_pin.sym} 1400 1330 0 1 {name=l94 lab=n1_b}
C {lab_pin.sym} 1400 1300 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1360 1300 0 0 {name=l96 lab=odd_half_b}
T {carry = n1 AND odd_half} -40 1470 0 0 0.4 0.4 {}
T {nfin=1: static logic, minimum size} -20 1610 0 0 0.2 0.2 {}
C {nfet.sym} 0 1560 0 0 {name=NN13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=carry_b}
C {lab_pin.sym} 20 1590 0 1 {name=l98 lab=carry_series}
C {lab_pin.sym} 20 1560 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l100 lab=n1}
T {nfin=1: static logic, minimum size} 440 1610 0 0 0.2 0.2 {}
C {nfet.sym} 460 1560 0 0 {name=NN14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 1530 0 1 {name=l101 lab=carry_series}
C {lab_pin.sym} 480 1590 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 480 1560 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1560 0 0 {name=l104 lab=odd_half}
T {nfin=1: static logic, minimum size} 900 1610 0 0 0.2 0.2 {}
C {pfet.sym} 920 1560 0 0 {name=NP13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 940 1530 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 940 1590 0 1 {name=l106 lab=carry_b}
C {lab_pin.sym} 940 1560 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 900 1560 0 0 {name=l108 lab=n1}
T {nfin=1: static logic, minimum size} 1360 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1380 1560 0 0 {name=NP14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1400 1530 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1400 1590 0 1 {name=l110 lab=carry_b}
C {lab_pin.sym} 1400 1560 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1360 1560 0 0 {name=l112 lab=odd_half}
T {nfin=1: select of the program1 mux} 1820 1610 0 0 0.2 0.2 {}
C {pfet.sym} 1840 1560 0 0 {name=NP15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1860 1530 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1860 1590 0 1 {name=l114 lab=carry}
C {lab_pin.sym} 1860 1560 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 1560 0 0 {name=l116 lab=carry_b}
T {nfin=1: select of the program1 mux} -20 1870 0 0 0.2 0.2 {}
C {nfet.sym} 0 1820 0 0 {name=NN15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1790 0 1 {name=l117 lab=carry}
C {lab_pin.sym} 20 1850 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -20 1820 0 0 {name=l120 lab=carry_b}
T {program1 = n2 XOR carry} -40 1990 0 0 0.4 0.4 {}
T {nfin=1: pass gate, settles within two fin periods} -20 2130 0 0 0.2 0.2 {}
C {nfet.sym} 0 2080 0 0 {name=NN16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2050 0 1 {name=l121 lab=n2}
C {lab_pin.sym} 20 2110 0 1 {name=l122 lab=program1}
C {lab_pin.sym} 20 2080 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -20 2080 0 0 {name=l124 lab=carry_b}
T {nfin=1: pass gate, settles within two fin periods} 440 2130 0 0 0.2 0.2 {}
C {pfet.sym} 460 2080 0 0 {name=NP16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 480 2050 0 1 {name=l125 lab=program1}
C {lab_pin.sym} 480 2110 0 1 {name=l126 lab=n2}
C {lab_pin.sym} 480 2080 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 440 2080 0 0 {name=l128 lab=carry}
T {nfin=1: pass gate, settles within two fin periods} 900 2130 0 0 0.2 0.2 {}
C {nfet.sym} 920 2080 0 0 {name=NN17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 940 2050 0 1 {name=l129 lab=n2_b}
C {lab_pin.sym} 940 2110 0 1 {name=l130 lab=program1}
C {lab_pin.sym} 940 2080 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 900 2080 0 0 {name=l132 lab=carry}
T {nfin=1: pass gate, settles within two fin periods} 1360 2130 0 0 0.2 0.2 {}
C {pfet.sym} 1380 2080 0 0 {name=NP17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1400 2050 0 1 {name=l133 lab=program1}
C {lab_pin.sym} 1400 2110 0 1 {name=l134 lab=n2_b}
C {lab_pin.sym} 1400 2080 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1360 2080 0 0 {name=l136 lab=carry_b}
T {extend_b = NOT(n4 OR (n2 AND carry))} -40 2250 0 0 0.4 0.4 {}
T {nfin=1: static logic, minimum size} -20 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2340 0 0 {name=NN18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2310 0 1 {name=l137 lab=extend_b}
C {lab_pin.sym} 20 2370 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l139 lab=vss}
C {lab_pin.sym} -20 2340 0 0 {name=l140 lab=n4}
T {nfin=1: static logic, minimum size} 440 2390 0 0 0.2 0.2 {}
C {nfet.sym} 460 2340 0 0 {name=NN19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 2310 0 1 {name=l141 lab=extend_b}
C {lab_pin.sym} 480 2370 0 1 {name=l142 lab=extend_series}
C {lab_pin.sym} 480 2340 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 440 2340 0 0 {name=l144 lab=n2}
T {nfin=1: static logic, minimum size} 900 2390 0 0 0.2 0.2 {}
C {nfet.sym} 920 2340 0 0 {name=NN20 model=nmos_lvt nfin=1}
C {lab_pin.sym} 940 2310 0 1 {name=l145 lab=extend_series}
C {lab_pin.sym} 940 2370 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 940 2340 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 900 2340 0 0 {name=l148 lab=carry}
T {nfin=1: static logic, minimum size} 1360 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1380 2340 0 0 {name=NP18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1400 2310 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1400 2370 0 1 {name=l150 lab=extend_pullup}
C {lab_pin.sym} 1400 2340 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1360 2340 0 0 {name=l152 lab=n4}
T {nfin=1: static logic, minimum size} 1820 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1840 2340 0 0 {name=NP19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1860 2310 0 1 {name=l153 lab=extend_pullup}
C {lab_pin.sym} 1860 2370 0 1 {name=l154 lab=extend_b}
C {lab_pin.sym} 1860 2340 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1820 2340 0 0 {name=l156 lab=n2}
T {nfin=1: static logic, minimum size} -20 2650 0 0 0.2 0.2 {}
C {pfet.sym} 0 2600 0 0 {name=NP20 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2570 0 1 {name=l157 lab=extend_pullup}
C {lab_pin.sym} 20 2630 0 1 {name=l158 lab=extend_b}
C {lab_pin.sym} 20 2600 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l160 lab=carry}
