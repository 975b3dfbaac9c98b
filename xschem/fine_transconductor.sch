v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* fine_transconductor.sch  Proportional control current into the ring tail
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vprop}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=tail}
T {Pair current} -400 -20 0 0 0.4 0.4 {}
T {2 x 1 fin: diode for the 10 uA reference; the diode's offsets set the pair current, so it is split as finely as its fins allow} 70 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 of 2, as NP1_1} 770 -20 0 0 0.2 0.2 {}
C {pfet.sym} 700 0 0 0 {name=NP1_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {8 x 2 fins: 80 uA for the pair, 8 times NP1 at the same current per fin} 70 240 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=NP2_1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=bias_n}
C {lab_pin.sym} -20 260 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vdd}
T {2 of 8, as NP2_1} 770 240 0 0 0.2 0.2 {}
C {pfet.sym} 700 260 0 0 {name=NP2_2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 720 230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 720 290 0 1 {name=l14 lab=bias_n}
C {lab_pin.sym} 680 260 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 720 260 0 1 {name=l16 lab=vdd}
T {3 of 8, as NP2_1} 1470 240 0 0 0.2 0.2 {}
C {pfet.sym} 1400 260 0 0 {name=NP2_3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 290 0 1 {name=l18 lab=bias_n}
C {lab_pin.sym} 1380 260 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 1420 260 0 1 {name=l20 lab=vdd}
T {4 of 8, as NP2_1} 2170 240 0 0 0.2 0.2 {}
C {pfet.sym} 2100 260 0 0 {name=NP2_4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2120 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2120 290 0 1 {name=l22 lab=bias_n}
C {lab_pin.sym} 2080 260 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 2120 260 0 1 {name=l24 lab=vdd}
T {5 of 8, as NP2_1} 2870 240 0 0 0.2 0.2 {}
C {pfet.sym} 2800 260 0 0 {name=NP2_5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2820 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2820 290 0 1 {name=l26 lab=bias_n}
C {lab_pin.sym} 2780 260 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 2820 260 0 1 {name=l28 lab=vdd}
T {6 of 8, as NP2_1} 3570 240 0 0 0.2 0.2 {}
C {pfet.sym} 3500 260 0 0 {name=NP2_6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3520 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 3520 290 0 1 {name=l30 lab=bias_n}
C {lab_pin.sym} 3480 260 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 3520 260 0 1 {name=l32 lab=vdd}
T {7 of 8, as NP2_1} 4270 240 0 0 0.2 0.2 {}
C {pfet.sym} 4200 260 0 0 {name=NP2_7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 4220 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 4220 290 0 1 {name=l34 lab=bias_n}
C {lab_pin.sym} 4180 260 0 0 {name=l35 lab=ib}
C {lab_pin.sym} 4220 260 0 1 {name=l36 lab=vdd}
T {8 of 8, as NP2_1} 4970 240 0 0 0.2 0.2 {}
C {pfet.sym} 4900 260 0 0 {name=NP2_8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 4920 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 4920 290 0 1 {name=l38 lab=bias_n}
C {lab_pin.sym} 4880 260 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 4920 260 0 1 {name=l40 lab=vdd}
T {8 x 2 fins: wide, low saturation voltage; its offsets average over 8 devices} 70 500 0 0 0.2 0.2 {}
C {nfet.sym} 0 520 0 0 {name=NN1_1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=bias_n}
C {lab_pin.sym} 20 550 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l43 lab=bias_n}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vss}
T {2 of 8, as NN1_1} 770 500 0 0 0.2 0.2 {}
C {nfet.sym} 700 520 0 0 {name=NN1_2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 720 490 0 1 {name=l45 lab=bias_n}
C {lab_pin.sym} 720 550 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 680 520 0 0 {name=l47 lab=bias_n}
C {lab_pin.sym} 720 520 0 1 {name=l48 lab=vss}
T {3 of 8, as NN1_1} 1470 500 0 0 0.2 0.2 {}
C {nfet.sym} 1400 520 0 0 {name=NN1_3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 490 0 1 {name=l49 lab=bias_n}
C {lab_pin.sym} 1420 550 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1380 520 0 0 {name=l51 lab=bias_n}
C {lab_pin.sym} 1420 520 0 1 {name=l52 lab=vss}
T {4 of 8, as NN1_1} 2170 500 0 0 0.2 0.2 {}
C {nfet.sym} 2100 520 0 0 {name=NN1_4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 490 0 1 {name=l53 lab=bias_n}
C {lab_pin.sym} 2120 550 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2080 520 0 0 {name=l55 lab=bias_n}
C {lab_pin.sym} 2120 520 0 1 {name=l56 lab=vss}
T {5 of 8, as NN1_1} 2870 500 0 0 0.2 0.2 {}
C {nfet.sym} 2800 520 0 0 {name=NN1_5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 490 0 1 {name=l57 lab=bias_n}
C {lab_pin.sym} 2820 550 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2780 520 0 0 {name=l59 lab=bias_n}
C {lab_pin.sym} 2820 520 0 1 {name=l60 lab=vss}
T {6 of 8, as NN1_1} 3570 500 0 0 0.2 0.2 {}
C {nfet.sym} 3500 520 0 0 {name=NN1_6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3520 490 0 1 {name=l61 lab=bias_n}
C {lab_pin.sym} 3520 550 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 3480 520 0 0 {name=l63 lab=bias_n}
C {lab_pin.sym} 3520 520 0 1 {name=l64 lab=vss}
T {7 of 8, as NN1_1} 4270 500 0 0 0.2 0.2 {}
C {nfet.sym} 4200 520 0 0 {name=NN1_7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4220 490 0 1 {name=l65 lab=bias_n}
C {lab_pin.sym} 4220 550 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 4180 520 0 0 {name=l67 lab=bias_n}
C {lab_pin.sym} 4220 520 0 1 {name=l68 lab=vss}
T {8 of 8, as NN1_1} 4970 500 0 0 0.2 0.2 {}
C {nfet.sym} 4900 520 0 0 {name=NN1_8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4920 490 0 1 {name=l69 lab=bias_n}
C {lab_pin.sym} 4920 550 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 4880 520 0 0 {name=l71 lab=bias_n}
C {lab_pin.sym} 4920 520 0 1 {name=l72 lab=vss}
T {8 x 2 fins: copy of NN1, the pair leaves it under 0.1 V} 70 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=NN2_1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=source}
C {lab_pin.sym} 20 810 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l75 lab=bias_n}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
T {2 of 8, as NN2_1} 770 760 0 0 0.2 0.2 {}
C {nfet.sym} 700 780 0 0 {name=NN2_2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 720 750 0 1 {name=l77 lab=source}
C {lab_pin.sym} 720 810 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 680 780 0 0 {name=l79 lab=bias_n}
C {lab_pin.sym} 720 780 0 1 {name=l80 lab=vss}
T {3 of 8, as NN2_1} 1470 760 0 0 0.2 0.2 {}
C {nfet.sym} 1400 780 0 0 {name=NN2_3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 750 0 1 {name=l81 lab=source}
C {lab_pin.sym} 1420 810 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1380 780 0 0 {name=l83 lab=bias_n}
C {lab_pin.sym} 1420 780 0 1 {name=l84 lab=vss}
T {4 of 8, as NN2_1} 2170 760 0 0 0.2 0.2 {}
C {nfet.sym} 2100 780 0 0 {name=NN2_4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 750 0 1 {name=l85 lab=source}
C {lab_pin.sym} 2120 810 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2080 780 0 0 {name=l87 lab=bias_n}
C {lab_pin.sym} 2120 780 0 1 {name=l88 lab=vss}
T {5 of 8, as NN2_1} 2870 760 0 0 0.2 0.2 {}
C {nfet.sym} 2800 780 0 0 {name=NN2_5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 750 0 1 {name=l89 lab=source}
C {lab_pin.sym} 2820 810 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2780 780 0 0 {name=l91 lab=bias_n}
C {lab_pin.sym} 2820 780 0 1 {name=l92 lab=vss}
T {6 of 8, as NN2_1} 3570 760 0 0 0.2 0.2 {}
C {nfet.sym} 3500 780 0 0 {name=NN2_6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3520 750 0 1 {name=l93 lab=source}
C {lab_pin.sym} 3520 810 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3480 780 0 0 {name=l95 lab=bias_n}
C {lab_pin.sym} 3520 780 0 1 {name=l96 lab=vss}
T {7 of 8, as NN2_1} 4270 760 0 0 0.2 0.2 {}
C {nfet.sym} 4200 780 0 0 {name=NN2_7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4220 750 0 1 {name=l97 lab=source}
C {lab_pin.sym} 4220 810 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 4180 780 0 0 {name=l99 lab=bias_n}
C {lab_pin.sym} 4220 780 0 1 {name=l100 lab=vss}
T {8 of 8, as NN2_1} 4970 760 0 0 0.2 0.2 {}
C {nfet.sym} 4900 780 0 0 {name=NN2_8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4920 750 0 1 {name=l101 lab=source}
C {lab_pin.sym} 4920 810 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 4880 780 0 0 {name=l103 lab=bias_n}
C {lab_pin.sym} 4920 780 0 1 {name=l104 lab=vss}
T {Input pair} -400 1020 0 0 0.4 0.4 {}
T {4 x 3 fins: slvt for headroom at vcm, 3.3 uA per fin near weak inversion for more gm per uA; split, so the pair's offset keeps it near the top of its gm curve} 70 1020 0 0 0.2 0.2 {}
C {nfet.sym} 0 1040 0 0 {name=NN3_1 model=nmos_slvt nfin=3}
C {lab_pin.sym} 20 1010 0 1 {name=l105 lab=drain_p}
C {lab_pin.sym} 20 1070 0 1 {name=l106 lab=source}
C {lab_pin.sym} -20 1040 0 0 {name=l107 lab=vprop}
C {lab_pin.sym} 20 1040 0 1 {name=l108 lab=vss}
T {2 of 4, as NN3_1} 770 1020 0 0 0.2 0.2 {}
C {nfet.sym} 700 1040 0 0 {name=NN3_2 model=nmos_slvt nfin=3}
C {lab_pin.sym} 720 1010 0 1 {name=l109 lab=drain_p}
C {lab_pin.sym} 720 1070 0 1 {name=l110 lab=source}
C {lab_pin.sym} 680 1040 0 0 {name=l111 lab=vprop}
C {lab_pin.sym} 720 1040 0 1 {name=l112 lab=vss}
T {3 of 4, as NN3_1} 1470 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1040 0 0 {name=NN3_3 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1420 1010 0 1 {name=l113 lab=drain_p}
C {lab_pin.sym} 1420 1070 0 1 {name=l114 lab=source}
C {lab_pin.sym} 1380 1040 0 0 {name=l115 lab=vprop}
C {lab_pin.sym} 1420 1040 0 1 {name=l116 lab=vss}
T {4 of 4, as NN3_1} 2170 1020 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1040 0 0 {name=NN3_4 model=nmos_slvt nfin=3}
C {lab_pin.sym} 2120 1010 0 1 {name=l117 lab=drain_p}
C {lab_pin.sym} 2120 1070 0 1 {name=l118 lab=source}
C {lab_pin.sym} 2080 1040 0 0 {name=l119 lab=vprop}
C {lab_pin.sym} 2120 1040 0 1 {name=l120 lab=vss}
T {4 x 3 fins: matches NN3} 70 1280 0 0 0.2 0.2 {}
C {nfet.sym} 0 1300 0 0 {name=NN4_1 model=nmos_slvt nfin=3}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=drain_n}
C {lab_pin.sym} 20 1330 0 1 {name=l122 lab=source}
C {lab_pin.sym} -20 1300 0 0 {name=l123 lab=vcm}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vss}
T {2 of 4, as NN4_1} 770 1280 0 0 0.2 0.2 {}
C {nfet.sym} 700 1300 0 0 {name=NN4_2 model=nmos_slvt nfin=3}
C {lab_pin.sym} 720 1270 0 1 {name=l125 lab=drain_n}
C {lab_pin.sym} 720 1330 0 1 {name=l126 lab=source}
C {lab_pin.sym} 680 1300 0 0 {name=l127 lab=vcm}
C {lab_pin.sym} 720 1300 0 1 {name=l128 lab=vss}
T {3 of 4, as NN4_1} 1470 1280 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1300 0 0 {name=NN4_3 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1420 1270 0 1 {name=l129 lab=drain_n}
C {lab_pin.sym} 1420 1330 0 1 {name=l130 lab=source}
C {lab_pin.sym} 1380 1300 0 0 {name=l131 lab=vcm}
C {lab_pin.sym} 1420 1300 0 1 {name=l132 lab=vss}
T {4 of 4, as NN4_1} 2170 1280 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1300 0 0 {name=NN4_4 model=nmos_slvt nfin=3}
C {lab_pin.sym} 2120 1270 0 1 {name=l133 lab=drain_n}
C {lab_pin.sym} 2120 1330 0 1 {name=l134 lab=source}
C {lab_pin.sym} 2080 1300 0 0 {name=l135 lab=vcm}
C {lab_pin.sym} 2120 1300 0 1 {name=l136 lab=vss}
T {Output mirrors} -400 1540 0 0 0.4 0.4 {}
T {6 x 1 fin: diode load of the vprop side, keeps drain_p high enough for NN3 at vprop = vcm + 100 mV; split to its fins, as its offsets set the gain} 70 1540 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=NP3_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1530 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l138 lab=drain_p}
C {lab_pin.sym} -20 1560 0 0 {name=l139 lab=drain_p}
C {lab_pin.sym} 20 1560 0 1 {name=l140 lab=vdd}
T {2 of 6, as NP3_1} 770 1540 0 0 0.2 0.2 {}
C {pfet.sym} 700 1560 0 0 {name=NP3_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 1530 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 720 1590 0 1 {name=l142 lab=drain_p}
C {lab_pin.sym} 680 1560 0 0 {name=l143 lab=drain_p}
C {lab_pin.sym} 720 1560 0 1 {name=l144 lab=vdd}
T {3 of 6, as NP3_1} 1470 1540 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1560 0 0 {name=NP3_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1530 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1420 1590 0 1 {name=l146 lab=drain_p}
C {lab_pin.sym} 1380 1560 0 0 {name=l147 lab=drain_p}
C {lab_pin.sym} 1420 1560 0 1 {name=l148 lab=vdd}
T {4 of 6, as NP3_1} 2170 1540 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1560 0 0 {name=NP3_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 1530 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2120 1590 0 1 {name=l150 lab=drain_p}
C {lab_pin.sym} 2080 1560 0 0 {name=l151 lab=drain_p}
C {lab_pin.sym} 2120 1560 0 1 {name=l152 lab=vdd}
T {5 of 6, as NP3_1} 2870 1540 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1560 0 0 {name=NP3_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 1530 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2820 1590 0 1 {name=l154 lab=drain_p}
C {lab_pin.sym} 2780 1560 0 0 {name=l155 lab=drain_p}
C {lab_pin.sym} 2820 1560 0 1 {name=l156 lab=vdd}
T {6 of 6, as NP3_1} 3570 1540 0 0 0.2 0.2 {}
C {pfet.sym} 3500 1560 0 0 {name=NP3_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3520 1530 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3520 1590 0 1 {name=l158 lab=drain_p}
C {lab_pin.sym} 3480 1560 0 0 {name=l159 lab=drain_p}
C {lab_pin.sym} 3520 1560 0 1 {name=l160 lab=vdd}
T {8 x 6 fins: 8 x NP3, sets Kv_fine, 320 uA at vprop = vcm; its offsets average over 8 devices} 70 1800 0 0 0.2 0.2 {}
C {pfet.sym} 0 1820 0 0 {name=NP5_1 model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 1790 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1850 0 1 {name=l162 lab=tail}
C {lab_pin.sym} -20 1820 0 0 {name=l163 lab=drain_p}
C {lab_pin.sym} 20 1820 0 1 {name=l164 lab=vdd}
T {2 of 8, as NP5_1} 770 1800 0 0 0.2 0.2 {}
C {pfet.sym} 700 1820 0 0 {name=NP5_2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 720 1790 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 720 1850 0 1 {name=l166 lab=tail}
C {lab_pin.sym} 680 1820 0 0 {name=l167 lab=drain_p}
C {lab_pin.sym} 720 1820 0 1 {name=l168 lab=vdd}
T {3 of 8, as NP5_1} 1470 1800 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1820 0 0 {name=NP5_3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1420 1790 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1420 1850 0 1 {name=l170 lab=tail}
C {lab_pin.sym} 1380 1820 0 0 {name=l171 lab=drain_p}
C {lab_pin.sym} 1420 1820 0 1 {name=l172 lab=vdd}
T {4 of 8, as NP5_1} 2170 1800 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1820 0 0 {name=NP5_4 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2120 1790 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2120 1850 0 1 {name=l174 lab=tail}
C {lab_pin.sym} 2080 1820 0 0 {name=l175 lab=drain_p}
C {lab_pin.sym} 2120 1820 0 1 {name=l176 lab=vdd}
T {5 of 8, as NP5_1} 2870 1800 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1820 0 0 {name=NP5_5 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2820 1790 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2820 1850 0 1 {name=l178 lab=tail}
C {lab_pin.sym} 2780 1820 0 0 {name=l179 lab=drain_p}
C {lab_pin.sym} 2820 1820 0 1 {name=l180 lab=vdd}
T {6 of 8, as NP5_1} 3570 1800 0 0 0.2 0.2 {}
C {pfet.sym} 3500 1820 0 0 {name=NP5_6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 3520 1790 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3520 1850 0 1 {name=l182 lab=tail}
C {lab_pin.sym} 3480 1820 0 0 {name=l183 lab=drain_p}
C {lab_pin.sym} 3520 1820 0 1 {name=l184 lab=vdd}
T {7 of 8, as NP5_1} 4270 1800 0 0 0.2 0.2 {}
C {pfet.sym} 4200 1820 0 0 {name=NP5_7 model=pmos_lvt nfin=6}
C {lab_pin.sym} 4220 1790 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 4220 1850 0 1 {name=l186 lab=tail}
C {lab_pin.sym} 4180 1820 0 0 {name=l187 lab=drain_p}
C {lab_pin.sym} 4220 1820 0 1 {name=l188 lab=vdd}
T {8 of 8, as NP5_1} 4970 1800 0 0 0.2 0.2 {}
C {pfet.sym} 4900 1820 0 0 {name=NP5_8 model=pmos_lvt nfin=6}
C {lab_pin.sym} 4920 1790 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 4920 1850 0 1 {name=l190 lab=tail}
C {lab_pin.sym} 4880 1820 0 0 {name=l191 lab=drain_p}
C {lab_pin.sym} 4920 1820 0 1 {name=l192 lab=vdd}
T {6 x 1 fin: matches NP3} 70 2060 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=NP4_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2050 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 2110 0 1 {name=l194 lab=drain_n}
C {lab_pin.sym} -20 2080 0 0 {name=l195 lab=drain_n}
C {lab_pin.sym} 20 2080 0 1 {name=l196 lab=vdd}
T {2 of 6, as NP4_1} 770 2060 0 0 0.2 0.2 {}
C {pfet.sym} 700 2080 0 0 {name=NP4_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 2050 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 720 2110 0 1 {name=l198 lab=drain_n}
C {lab_pin.sym} 680 2080 0 0 {name=l199 lab=drain_n}
C {lab_pin.sym} 720 2080 0 1 {name=l200 lab=vdd}
T {3 of 6, as NP4_1} 1470 2060 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2080 0 0 {name=NP4_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2050 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1420 2110 0 1 {name=l202 lab=drain_n}
C {lab_pin.sym} 1380 2080 0 0 {name=l203 lab=drain_n}
C {lab_pin.sym} 1420 2080 0 1 {name=l204 lab=vdd}
T {4 of 6, as NP4_1} 2170 2060 0 0 0.2 0.2 {}
C {pfet.sym} 2100 2080 0 0 {name=NP4_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 2050 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2120 2110 0 1 {name=l206 lab=drain_n}
C {lab_pin.sym} 2080 2080 0 0 {name=l207 lab=drain_n}
C {lab_pin.sym} 2120 2080 0 1 {name=l208 lab=vdd}
T {5 of 6, as NP4_1} 2870 2060 0 0 0.2 0.2 {}
C {pfet.sym} 2800 2080 0 0 {name=NP4_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 2050 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2820 2110 0 1 {name=l210 lab=drain_n}
C {lab_pin.sym} 2780 2080 0 0 {name=l211 lab=drain_n}
C {lab_pin.sym} 2820 2080 0 1 {name=l212 lab=vdd}
T {6 of 6, as NP4_1} 3570 2060 0 0 0.2 0.2 {}
C {pfet.sym} 3500 2080 0 0 {name=NP4_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3520 2050 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 3520 2110 0 1 {name=l214 lab=drain_n}
C {lab_pin.sym} 3480 2080 0 0 {name=l215 lab=drain_n}
C {lab_pin.sym} 3520 2080 0 1 {name=l216 lab=vdd}
T {6 x 1 fin: copies the vcm side, split as NP4} 70 2320 0 0 0.2 0.2 {}
C {pfet.sym} 0 2340 0 0 {name=NP6_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2310 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 20 2370 0 1 {name=l218 lab=sink_gate}
C {lab_pin.sym} -20 2340 0 0 {name=l219 lab=drain_n}
C {lab_pin.sym} 20 2340 0 1 {name=l220 lab=vdd}
T {2 of 6, as NP6_1} 770 2320 0 0 0.2 0.2 {}
C {pfet.sym} 700 2340 0 0 {name=NP6_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 2310 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 720 2370 0 1 {name=l222 lab=sink_gate}
C {lab_pin.sym} 680 2340 0 0 {name=l223 lab=drain_n}
C {lab_pin.sym} 720 2340 0 1 {name=l224 lab=vdd}
T {3 of 6, as NP6_1} 1470 2320 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2340 0 0 {name=NP6_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2310 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1420 2370 0 1 {name=l226 lab=sink_gate}
C {lab_pin.sym} 1380 2340 0 0 {name=l227 lab=drain_n}
C {lab_pin.sym} 1420 2340 0 1 {name=l228 lab=vdd}
T {4 of 6, as NP6_1} 2170 2320 0 0 0.2 0.2 {}
C {pfet.sym} 2100 2340 0 0 {name=NP6_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2120 2310 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2120 2370 0 1 {name=l230 lab=sink_gate}
C {lab_pin.sym} 2080 2340 0 0 {name=l231 lab=drain_n}
C {lab_pin.sym} 2120 2340 0 1 {name=l232 lab=vdd}
T {5 of 6, as NP6_1} 2870 2320 0 0 0.2 0.2 {}
C {pfet.sym} 2800 2340 0 0 {name=NP6_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2820 2310 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2820 2370 0 1 {name=l234 lab=sink_gate}
C {lab_pin.sym} 2780 2340 0 0 {name=l235 lab=drain_n}
C {lab_pin.sym} 2820 2340 0 1 {name=l236 lab=vdd}
T {6 of 6, as NP6_1} 3570 2320 0 0 0.2 0.2 {}
C {pfet.sym} 3500 2340 0 0 {name=NP6_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3520 2310 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 3520 2370 0 1 {name=l238 lab=sink_gate}
C {lab_pin.sym} 3480 2340 0 0 {name=l239 lab=drain_n}
C {lab_pin.sym} 3520 2340 0 1 {name=l240 lab=vdd}
T {3 x 1 fin: diode for the sink, split to its fins} 70 2580 0 0 0.2 0.2 {}
C {nfet.sym} 0 2600 0 0 {name=NN5_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2570 0 1 {name=l241 lab=sink_gate}
C {lab_pin.sym} 20 2630 0 1 {name=l242 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l243 lab=sink_gate}
C {lab_pin.sym} 20 2600 0 1 {name=l244 lab=vss}
T {2 of 3, as NN5_1} 770 2580 0 0 0.2 0.2 {}
C {nfet.sym} 700 2600 0 0 {name=NN5_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 720 2570 0 1 {name=l245 lab=sink_gate}
C {lab_pin.sym} 720 2630 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 680 2600 0 0 {name=l247 lab=sink_gate}
C {lab_pin.sym} 720 2600 0 1 {name=l248 lab=vss}
T {3 of 3, as NN5_1} 1470 2580 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2600 0 0 {name=NN5_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2570 0 1 {name=l249 lab=sink_gate}
C {lab_pin.sym} 1420 2630 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1380 2600 0 0 {name=l251 lab=sink_gate}
C {lab_pin.sym} 1420 2600 0 1 {name=l252 lab=vss}
T {8 x 3 fins: 8 x NN5, cancels NP5 at vprop = vcm; its offsets average over 8 devices} 70 2840 0 0 0.2 0.2 {}
C {nfet.sym} 0 2860 0 0 {name=NN6_1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 2830 0 1 {name=l253 lab=tail}
C {lab_pin.sym} 20 2890 0 1 {name=l254 lab=vss}
C {lab_pin.sym} -20 2860 0 0 {name=l255 lab=sink_gate}
C {lab_pin.sym} 20 2860 0 1 {name=l256 lab=vss}
T {2 of 8, as NN6_1} 770 2840 0 0 0.2 0.2 {}
C {nfet.sym} 700 2860 0 0 {name=NN6_2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 720 2830 0 1 {name=l257 lab=tail}
C {lab_pin.sym} 720 2890 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 680 2860 0 0 {name=l259 lab=sink_gate}
C {lab_pin.sym} 720 2860 0 1 {name=l260 lab=vss}
T {3 of 8, as NN6_1} 1470 2840 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2860 0 0 {name=NN6_3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1420 2830 0 1 {name=l261 lab=tail}
C {lab_pin.sym} 1420 2890 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 1380 2860 0 0 {name=l263 lab=sink_gate}
C {lab_pin.sym} 1420 2860 0 1 {name=l264 lab=vss}
T {4 of 8, as NN6_1} 2170 2840 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2860 0 0 {name=NN6_4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2120 2830 0 1 {name=l265 lab=tail}
C {lab_pin.sym} 2120 2890 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 2080 2860 0 0 {name=l267 lab=sink_gate}
C {lab_pin.sym} 2120 2860 0 1 {name=l268 lab=vss}
T {5 of 8, as NN6_1} 2870 2840 0 0 0.2 0.2 {}
C {nfet.sym} 2800 2860 0 0 {name=NN6_5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2820 2830 0 1 {name=l269 lab=tail}
C {lab_pin.sym} 2820 2890 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 2780 2860 0 0 {name=l271 lab=sink_gate}
C {lab_pin.sym} 2820 2860 0 1 {name=l272 lab=vss}
T {6 of 8, as NN6_1} 3570 2840 0 0 0.2 0.2 {}
C {nfet.sym} 3500 2860 0 0 {name=NN6_6 model=nmos_lvt nfin=3}
C {lab_pin.sym} 3520 2830 0 1 {name=l273 lab=tail}
C {lab_pin.sym} 3520 2890 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 3480 2860 0 0 {name=l275 lab=sink_gate}
C {lab_pin.sym} 3520 2860 0 1 {name=l276 lab=vss}
T {7 of 8, as NN6_1} 4270 2840 0 0 0.2 0.2 {}
C {nfet.sym} 4200 2860 0 0 {name=NN6_7 model=nmos_lvt nfin=3}
C {lab_pin.sym} 4220 2830 0 1 {name=l277 lab=tail}
C {lab_pin.sym} 4220 2890 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 4180 2860 0 0 {name=l279 lab=sink_gate}
C {lab_pin.sym} 4220 2860 0 1 {name=l280 lab=vss}
T {8 of 8, as NN6_1} 4970 2840 0 0 0.2 0.2 {}
C {nfet.sym} 4900 2860 0 0 {name=NN6_8 model=nmos_lvt nfin=3}
C {lab_pin.sym} 4920 2830 0 1 {name=l281 lab=tail}
C {lab_pin.sym} 4920 2890 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 4880 2860 0 0 {name=l283 lab=sink_gate}
C {lab_pin.sym} 4920 2860 0 1 {name=l284 lab=vss}
T {NP5 sources and NN6 sinks copies of the two pair currents, which cancel at vprop = vcm.} 0 -460 0 0 0.25 0.25 {}
T {The slope is twice that of one side. All standing tail current comes from the DAC base, behind its gate filter.} 0 -430 0 0 0.25 0.25 {}
