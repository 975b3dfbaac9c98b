v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* divide_by_2_3.sch  TSPC divide-by-2/3 cell of the feedback divider
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=fin}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=mod_in}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=program}
C {opin.sym} -300 -50 0 0 {name=p6 lab=fo}
C {opin.sym} -300 -20 0 0 {name=p7 lab=mod_out}
C {opin.sym} -300 10 0 0 {name=p8 lab=mod_out_b}
T {Count latch, fo next = NOR(fo, mod_out AND program)} -40 -90 0 0 0.4 0.4 {}
T {nfin=2: toggle pull-down} -20 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=count_sample}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=fo}
T {nfin=2: swallow stack} 440 50 0 0 0.2 0.2 {}
C {nfet.sym} 460 0 0 0 {name=NN2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=count_sample}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=count_swallow}
C {lab_pin.sym} 480 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=mod_out}
T {nfin=2: swallow stack} 900 50 0 0 0.2 0.2 {}
C {nfet.sym} 920 0 0 0 {name=NN3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 940 -30 0 1 {name=l9 lab=count_swallow}
C {lab_pin.sym} 940 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 940 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l12 lab=program}
T {nfin=3: three in series, must charge within half a fin period} 1360 50 0 0 0.2 0.2 {}
C {pfet.sym} 1380 0 0 0 {name=NP1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1400 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1400 30 0 1 {name=l14 lab=count_pullup}
C {lab_pin.sym} 1400 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1360 0 0 0 {name=l16 lab=fo}
T {nfin=3: three in series, must charge within half a fin period} 1820 50 0 0 0.2 0.2 {}
C {pfet.sym} 1840 0 0 0 {name=NP2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1860 -30 0 1 {name=l17 lab=count_pullup}
C {lab_pin.sym} 1860 30 0 1 {name=l18 lab=count_gate}
C {lab_pin.sym} 1860 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=mod_out}
T {nfin=3: three in series, must charge within half a fin period} -20 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=NP3 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=count_pullup}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=count_gate}
C {lab_pin.sym} 20 260 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=program}
T {nfin=3: clocked end of the series pull-up} 440 310 0 0 0.2 0.2 {}
C {pfet.sym} 460 260 0 0 {name=NP4 model=pmos_lvt nfin=3}
C {lab_pin.sym} 480 230 0 1 {name=l25 lab=count_gate}
C {lab_pin.sym} 480 290 0 1 {name=l26 lab=count_sample}
C {lab_pin.sym} 480 260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l28 lab=fin}
T {Count evaluate and output} -40 430 0 0 0.4 0.4 {}
T {nfin=2: precharge, half a period is ample} -20 570 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=NP5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l30 lab=count_eval}
C {lab_pin.sym} 20 520 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=fin}
T {nfin=3: evaluate stack, beats the keeper} 440 570 0 0 0.2 0.2 {}
C {nfet.sym} 460 520 0 0 {name=NN4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 480 490 0 1 {name=l33 lab=count_eval}
C {lab_pin.sym} 480 550 0 1 {name=l34 lab=count_eval_foot}
C {lab_pin.sym} 480 520 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l36 lab=count_sample}
T {nfin=3: evaluate stack, beats the keeper} 900 570 0 0 0.2 0.2 {}
C {nfet.sym} 920 520 0 0 {name=NN5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 940 490 0 1 {name=l37 lab=count_eval_foot}
C {lab_pin.sym} 940 550 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 940 520 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 900 520 0 0 {name=l40 lab=fin}
T {nfin=1: rvt keeper, holds count_eval while fo is low, evaluate stack overpowers it} 1360 570 0 0 0.2 0.2 {}
C {pfet.sym} 1380 520 0 0 {name=NP6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1400 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1400 550 0 1 {name=l42 lab=count_eval}
C {lab_pin.sym} 1400 520 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1360 520 0 0 {name=l44 lab=fo}
T {nfin=3: drives the clock of the next stage} 1820 570 0 0 0.2 0.2 {}
C {pfet.sym} 1840 520 0 0 {name=NP7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1860 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1860 550 0 1 {name=l46 lab=fo}
C {lab_pin.sym} 1860 520 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=l48 lab=count_eval}
T {nfin=3: drives the clock of the next stage} -20 830 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=NN6 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=fo}
C {lab_pin.sym} 20 810 0 1 {name=l50 lab=fo_foot}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l52 lab=fin}
T {nfin=3: drives the clock of the next stage} 440 830 0 0 0.2 0.2 {}
C {nfet.sym} 460 780 0 0 {name=NN7 model=nmos_lvt nfin=3}
C {lab_pin.sym} 480 750 0 1 {name=l53 lab=fo_foot}
C {lab_pin.sym} 480 810 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 480 780 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l56 lab=count_eval}
T {Modulus latch, mod_out next = fo AND mod_in} -40 950 0 0 0.4 0.4 {}
T {nfin=2: NAND stack} -20 1090 0 0 0.2 0.2 {}
C {nfet.sym} 0 1040 0 0 {name=NN8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=modulus_sample}
C {lab_pin.sym} 20 1070 0 1 {name=l58 lab=modulus_pulldown}
C {lab_pin.sym} 20 1040 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l60 lab=fo}
T {nfin=2: NAND stack} 440 1090 0 0 0.2 0.2 {}
C {nfet.sym} 460 1040 0 0 {name=NN9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 1010 0 1 {name=l61 lab=modulus_pulldown}
C {lab_pin.sym} 480 1070 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 480 1040 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 440 1040 0 0 {name=l64 lab=mod_in}
T {nfin=2: NAND pull-up} 900 1090 0 0 0.2 0.2 {}
C {pfet.sym} 920 1040 0 0 {name=NP8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 940 1010 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 940 1070 0 1 {name=l66 lab=modulus_pullup}
C {lab_pin.sym} 940 1040 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 900 1040 0 0 {name=l68 lab=fo}
T {nfin=2: NAND pull-up} 1360 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1380 1040 0 0 {name=NP9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1400 1010 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1400 1070 0 1 {name=l70 lab=modulus_pullup}
C {lab_pin.sym} 1400 1040 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1360 1040 0 0 {name=l72 lab=mod_in}
T {nfin=2: clocked end of the pull-up} 1820 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1840 1040 0 0 {name=NP10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1860 1010 0 1 {name=l73 lab=modulus_pullup}
C {lab_pin.sym} 1860 1070 0 1 {name=l74 lab=modulus_sample}
C {lab_pin.sym} 1860 1040 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1820 1040 0 0 {name=l76 lab=fin}
T {Modulus evaluate, output and inverter} -40 1210 0 0 0.4 0.4 {}
T {nfin=2: precharge, half a period is ample} -20 1350 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=NP11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1270 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l78 lab=modulus_eval}
C {lab_pin.sym} 20 1300 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l80 lab=fin}
T {nfin=3: evaluate stack, beats the keeper} 440 1350 0 0 0.2 0.2 {}
C {nfet.sym} 460 1300 0 0 {name=NN10 model=nmos_lvt nfin=3}
C {lab_pin.sym} 480 1270 0 1 {name=l81 lab=modulus_eval}
C {lab_pin.sym} 480 1330 0 1 {name=l82 lab=modulus_eval_foot}
C {lab_pin.sym} 480 1300 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 440 1300 0 0 {name=l84 lab=modulus_sample}
T {nfin=3: evaluate stack, beats the keeper} 900 1350 0 0 0.2 0.2 {}
C {nfet.sym} 920 1300 0 0 {name=NN11 model=nmos_lvt nfin=3}
C {lab_pin.sym} 940 1270 0 1 {name=l85 lab=modulus_eval_foot}
C {lab_pin.sym} 940 1330 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 940 1300 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 900 1300 0 0 {name=l88 lab=fin}
T {nfin=1: rvt keeper, holds modulus_eval while mod_out_b is low, evaluate stack overpowers it} 1360 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1380 1300 0 0 {name=NP12 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1400 1270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1400 1330 0 1 {name=l90 lab=modulus_eval}
C {lab_pin.sym} 1400 1300 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1360 1300 0 0 {name=l92 lab=mod_out_b}
T {nfin=2: drives one inverter} 1820 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1840 1300 0 0 {name=NP13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1860 1270 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1860 1330 0 1 {name=l94 lab=mod_out_b}
C {lab_pin.sym} 1860 1300 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 1300 0 0 {name=l96 lab=modulus_eval}
T {nfin=2: drives one inverter} -20 1610 0 0 0.2 0.2 {}
C {nfet.sym} 0 1560 0 0 {name=NN12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=mod_out_b}
C {lab_pin.sym} 20 1590 0 1 {name=l98 lab=mod_out_b_foot}
C {lab_pin.sym} 20 1560 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l100 lab=fin}
T {nfin=2: drives one inverter} 440 1610 0 0 0.2 0.2 {}
C {nfet.sym} 460 1560 0 0 {name=NN13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 1530 0 1 {name=l101 lab=mod_out_b_foot}
C {lab_pin.sym} 480 1590 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 480 1560 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1560 0 0 {name=l104 lab=modulus_eval}
T {nfin=2: feeds the swallow stack and the previous cell} 900 1610 0 0 0.2 0.2 {}
C {pfet.sym} 920 1560 0 0 {name=NP14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 940 1530 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 940 1590 0 1 {name=l106 lab=mod_out}
C {lab_pin.sym} 940 1560 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 900 1560 0 0 {name=l108 lab=mod_out_b}
T {nfin=2: feeds the swallow stack and the previous cell} 1360 1610 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1560 0 0 {name=NN14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1400 1530 0 1 {name=l109 lab=mod_out}
C {lab_pin.sym} 1400 1590 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1400 1560 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1360 1560 0 0 {name=l112 lab=mod_out_b}
