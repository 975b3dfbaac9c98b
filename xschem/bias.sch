v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* bias.sch  Constant-gm bias, current sinks and vcm buffer
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=ib_pump}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=ib_dac}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=ib_gm}
C {opin.sym} -200 -250 0 0 {name=p6 lab=vcm}
T {Constant-gm core} -500 -20 0 0 0.4 0.4 {}
T {7.5k: 75 mV, cuts the PMOS pair's share of the error} 70 -20 0 0 0.2 0.2 {}
C {resistor.sym} 0 0 0 0 {name=RP1 value=7.5k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=source_n}
T {7.5k: equal to RP1} 770 -20 0 0 0.2 0.2 {}
C {resistor.sym} 700 0 0 0 {name=RP2 value=7.5k}
C {lab_pin.sym} 700 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 700 30 0 1 {name=l4 lab=source_p}
T {4 x 4 fins: offsets average over 4 devices; 0.6 uA per fin keeps |Vgs| low for NN2's drain at ss} 70 240 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=NP1_1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=source_n}
C {lab_pin.sym} 20 290 0 1 {name=l6 lab=vn}
C {lab_pin.sym} -20 260 0 0 {name=l7 lab=vp}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vdd}
T {2 of 4, as NP1_1} 770 240 0 0 0.2 0.2 {}
C {pfet.sym} 700 260 0 0 {name=NP1_2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 720 230 0 1 {name=l9 lab=source_n}
C {lab_pin.sym} 720 290 0 1 {name=l10 lab=vn}
C {lab_pin.sym} 680 260 0 0 {name=l11 lab=vp}
C {lab_pin.sym} 720 260 0 1 {name=l12 lab=vdd}
T {3 of 4, as NP1_1} 1470 240 0 0 0.2 0.2 {}
C {pfet.sym} 1400 260 0 0 {name=NP1_3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 230 0 1 {name=l13 lab=source_n}
C {lab_pin.sym} 1420 290 0 1 {name=l14 lab=vn}
C {lab_pin.sym} 1380 260 0 0 {name=l15 lab=vp}
C {lab_pin.sym} 1420 260 0 1 {name=l16 lab=vdd}
T {4 of 4, as NP1_1} 2170 240 0 0 0.2 0.2 {}
C {pfet.sym} 2100 260 0 0 {name=NP1_4 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2120 230 0 1 {name=l17 lab=source_n}
C {lab_pin.sym} 2120 290 0 1 {name=l18 lab=vn}
C {lab_pin.sym} 2080 260 0 0 {name=l19 lab=vp}
C {lab_pin.sym} 2120 260 0 1 {name=l20 lab=vdd}
T {4 x 4 fins: matches NP1} 70 500 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=NP2_1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=source_p}
C {lab_pin.sym} 20 550 0 1 {name=l22 lab=vp}
C {lab_pin.sym} -20 520 0 0 {name=l23 lab=vp}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=vdd}
T {2 of 4, as NP2_1} 770 500 0 0 0.2 0.2 {}
C {pfet.sym} 700 520 0 0 {name=NP2_2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 720 490 0 1 {name=l25 lab=source_p}
C {lab_pin.sym} 720 550 0 1 {name=l26 lab=vp}
C {lab_pin.sym} 680 520 0 0 {name=l27 lab=vp}
C {lab_pin.sym} 720 520 0 1 {name=l28 lab=vdd}
T {3 of 4, as NP2_1} 1470 500 0 0 0.2 0.2 {}
C {pfet.sym} 1400 520 0 0 {name=NP2_3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 490 0 1 {name=l29 lab=source_p}
C {lab_pin.sym} 1420 550 0 1 {name=l30 lab=vp}
C {lab_pin.sym} 1380 520 0 0 {name=l31 lab=vp}
C {lab_pin.sym} 1420 520 0 1 {name=l32 lab=vdd}
T {4 of 4, as NP2_1} 2170 500 0 0 0.2 0.2 {}
C {pfet.sym} 2100 520 0 0 {name=NP2_4 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2120 490 0 1 {name=l33 lab=source_p}
C {lab_pin.sym} 2120 550 0 1 {name=l34 lab=vp}
C {lab_pin.sym} 2080 520 0 0 {name=l35 lab=vp}
C {lab_pin.sym} 2120 520 0 1 {name=l36 lab=vdd}
T {8 x 1 fin: the largest share of the error, so the most devices to average; 1.25 uA per fin, moderate inversion} 70 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=NN1_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 750 0 1 {name=l37 lab=vn}
C {lab_pin.sym} 20 810 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l39 lab=vn}
C {lab_pin.sym} 20 780 0 1 {name=l40 lab=vss}
T {2 of 8, as NN1_1} 770 760 0 0 0.2 0.2 {}
C {nfet.sym} 700 780 0 0 {name=NN1_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 720 750 0 1 {name=l41 lab=vn}
C {lab_pin.sym} 720 810 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 680 780 0 0 {name=l43 lab=vn}
C {lab_pin.sym} 720 780 0 1 {name=l44 lab=vss}
T {3 of 8, as NN1_1} 1470 760 0 0 0.2 0.2 {}
C {nfet.sym} 1400 780 0 0 {name=NN1_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 750 0 1 {name=l45 lab=vn}
C {lab_pin.sym} 1420 810 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1380 780 0 0 {name=l47 lab=vn}
C {lab_pin.sym} 1420 780 0 1 {name=l48 lab=vss}
T {4 of 8, as NN1_1} 2170 760 0 0 0.2 0.2 {}
C {nfet.sym} 2100 780 0 0 {name=NN1_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 750 0 1 {name=l49 lab=vn}
C {lab_pin.sym} 2120 810 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2080 780 0 0 {name=l51 lab=vn}
C {lab_pin.sym} 2120 780 0 1 {name=l52 lab=vss}
T {5 of 8, as NN1_1} 2870 760 0 0 0.2 0.2 {}
C {nfet.sym} 2800 780 0 0 {name=NN1_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2820 750 0 1 {name=l53 lab=vn}
C {lab_pin.sym} 2820 810 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2780 780 0 0 {name=l55 lab=vn}
C {lab_pin.sym} 2820 780 0 1 {name=l56 lab=vss}
T {6 of 8, as NN1_1} 3570 760 0 0 0.2 0.2 {}
C {nfet.sym} 3500 780 0 0 {name=NN1_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3520 750 0 1 {name=l57 lab=vn}
C {lab_pin.sym} 3520 810 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 3480 780 0 0 {name=l59 lab=vn}
C {lab_pin.sym} 3520 780 0 1 {name=l60 lab=vss}
T {7 of 8, as NN1_1} 4270 760 0 0 0.2 0.2 {}
C {nfet.sym} 4200 780 0 0 {name=NN1_7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4220 750 0 1 {name=l61 lab=vn}
C {lab_pin.sym} 4220 810 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 4180 780 0 0 {name=l63 lab=vn}
C {lab_pin.sym} 4220 780 0 1 {name=l64 lab=vss}
T {8 of 8, as NN1_1} 4970 760 0 0 0.2 0.2 {}
C {nfet.sym} 4900 780 0 0 {name=NN1_8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4920 750 0 1 {name=l65 lab=vn}
C {lab_pin.sym} 4920 810 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 4880 780 0 0 {name=l67 lab=vn}
C {lab_pin.sym} 4920 780 0 1 {name=l68 lab=vss}
T {8 x 24 fins slvt: Vt step and density ratio put 160 mV on R1; split as each sink, whose offsets cancel against it; more fins load the consumers' diodes and slow their start} 70 1020 0 0 0.2 0.2 {}
C {nfet.sym} 0 1040 0 0 {name=NN2_1 model=nmos_slvt nfin=24}
C {lab_pin.sym} 20 1010 0 1 {name=l69 lab=vp}
C {lab_pin.sym} 20 1070 0 1 {name=l70 lab=degenerate}
C {lab_pin.sym} -20 1040 0 0 {name=l71 lab=vn}
C {lab_pin.sym} 20 1040 0 1 {name=l72 lab=vss}
T {2 of 8, as NN2_1} 770 1020 0 0 0.2 0.2 {}
C {nfet.sym} 700 1040 0 0 {name=NN2_2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 720 1010 0 1 {name=l73 lab=vp}
C {lab_pin.sym} 720 1070 0 1 {name=l74 lab=degenerate}
C {lab_pin.sym} 680 1040 0 0 {name=l75 lab=vn}
C {lab_pin.sym} 720 1040 0 1 {name=l76 lab=vss}
T {3 of 8, as NN2_1} 1470 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1040 0 0 {name=NN2_3 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1420 1010 0 1 {name=l77 lab=vp}
C {lab_pin.sym} 1420 1070 0 1 {name=l78 lab=degenerate}
C {lab_pin.sym} 1380 1040 0 0 {name=l79 lab=vn}
C {lab_pin.sym} 1420 1040 0 1 {name=l80 lab=vss}
T {4 of 8, as NN2_1} 2170 1020 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1040 0 0 {name=NN2_4 model=nmos_slvt nfin=24}
C {lab_pin.sym} 2120 1010 0 1 {name=l81 lab=vp}
C {lab_pin.sym} 2120 1070 0 1 {name=l82 lab=degenerate}
C {lab_pin.sym} 2080 1040 0 0 {name=l83 lab=vn}
C {lab_pin.sym} 2120 1040 0 1 {name=l84 lab=vss}
T {5 of 8, as NN2_1} 2870 1020 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1040 0 0 {name=NN2_5 model=nmos_slvt nfin=24}
C {lab_pin.sym} 2820 1010 0 1 {name=l85 lab=vp}
C {lab_pin.sym} 2820 1070 0 1 {name=l86 lab=degenerate}
C {lab_pin.sym} 2780 1040 0 0 {name=l87 lab=vn}
C {lab_pin.sym} 2820 1040 0 1 {name=l88 lab=vss}
T {6 of 8, as NN2_1} 3570 1020 0 0 0.2 0.2 {}
C {nfet.sym} 3500 1040 0 0 {name=NN2_6 model=nmos_slvt nfin=24}
C {lab_pin.sym} 3520 1010 0 1 {name=l89 lab=vp}
C {lab_pin.sym} 3520 1070 0 1 {name=l90 lab=degenerate}
C {lab_pin.sym} 3480 1040 0 0 {name=l91 lab=vn}
C {lab_pin.sym} 3520 1040 0 1 {name=l92 lab=vss}
T {7 of 8, as NN2_1} 4270 1020 0 0 0.2 0.2 {}
C {nfet.sym} 4200 1040 0 0 {name=NN2_7 model=nmos_slvt nfin=24}
C {lab_pin.sym} 4220 1010 0 1 {name=l93 lab=vp}
C {lab_pin.sym} 4220 1070 0 1 {name=l94 lab=degenerate}
C {lab_pin.sym} 4180 1040 0 0 {name=l95 lab=vn}
C {lab_pin.sym} 4220 1040 0 1 {name=l96 lab=vss}
T {8 of 8, as NN2_1} 4970 1020 0 0 0.2 0.2 {}
C {nfet.sym} 4900 1040 0 0 {name=NN2_8 model=nmos_slvt nfin=24}
C {lab_pin.sym} 4920 1010 0 1 {name=l97 lab=vp}
C {lab_pin.sym} 4920 1070 0 1 {name=l98 lab=degenerate}
C {lab_pin.sym} 4880 1040 0 0 {name=l99 lab=vn}
C {lab_pin.sym} 4920 1040 0 1 {name=l100 lab=vss}
T {15.8k: 10 uA at tt, 160 mV, follows res_factor} 5670 1020 0 0 0.2 0.2 {}
C {resistor.sym} 5600 1040 0 0 {name=R1 value=15.8k}
C {lab_pin.sym} 5600 1010 0 1 {name=l101 lab=degenerate}
C {lab_pin.sym} 5600 1070 0 1 {name=l102 lab=vss}
T {Start-up} -500 1280 0 0 0.4 0.4 {}
T {nfin=1 sram: weak pull-up, gated by vn so it fades once the core runs} 70 1280 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=NP3 model=pmos_sram nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l104 lab=startup_stack}
C {lab_pin.sym} -20 1300 0 0 {name=l105 lab=vn}
C {lab_pin.sym} 20 1300 0 1 {name=l106 lab=vdd}
T {nfin=1 sram: stacked with NP3, about 1 uA static} 770 1280 0 0 0.2 0.2 {}
C {pfet.sym} 700 1300 0 0 {name=NP4 model=pmos_sram nfin=1}
C {lab_pin.sym} 720 1270 0 1 {name=l107 lab=startup_stack}
C {lab_pin.sym} 720 1330 0 1 {name=l108 lab=kick}
C {lab_pin.sym} 680 1300 0 0 {name=l109 lab=vn}
C {lab_pin.sym} 720 1300 0 1 {name=l110 lab=vdd}
T {nfin=4 slvt: holds kick near vss at the lower vn} 1470 1280 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1300 0 0 {name=NN3 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1420 1270 0 1 {name=l111 lab=kick}
C {lab_pin.sym} 1420 1330 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1380 1300 0 0 {name=l113 lab=vn}
C {lab_pin.sym} 1420 1300 0 1 {name=l114 lab=vss}
T {nfin=1: pulls vp down and vn up while kick is high} 2170 1280 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1300 0 0 {name=NN4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 1270 0 1 {name=l115 lab=vp}
C {lab_pin.sym} 2120 1330 0 1 {name=l116 lab=vn}
C {lab_pin.sym} 2080 1300 0 0 {name=l117 lab=kick}
C {lab_pin.sym} 2120 1300 0 1 {name=l118 lab=vss}
T {Current sinks} -500 1540 0 0 0.4 0.4 {}
T {8 x 24 fins slvt: copy of NN2 and R1, so most of NN2's offset cancels; its own offsets average over 8 devices} 70 1540 0 0 0.2 0.2 {}
C {nfet.sym} 0 1560 0 0 {name=NN5_1 model=nmos_slvt nfin=24}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=ib_pump}
C {lab_pin.sym} 20 1590 0 1 {name=l120 lab=sink_pump}
C {lab_pin.sym} -20 1560 0 0 {name=l121 lab=vn}
C {lab_pin.sym} 20 1560 0 1 {name=l122 lab=vss}
T {2 of 8, as NN5_1} 770 1540 0 0 0.2 0.2 {}
C {nfet.sym} 700 1560 0 0 {name=NN5_2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 720 1530 0 1 {name=l123 lab=ib_pump}
C {lab_pin.sym} 720 1590 0 1 {name=l124 lab=sink_pump}
C {lab_pin.sym} 680 1560 0 0 {name=l125 lab=vn}
C {lab_pin.sym} 720 1560 0 1 {name=l126 lab=vss}
T {3 of 8, as NN5_1} 1470 1540 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1560 0 0 {name=NN5_3 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1420 1530 0 1 {name=l127 lab=ib_pump}
C {lab_pin.sym} 1420 1590 0 1 {name=l128 lab=sink_pump}
C {lab_pin.sym} 1380 1560 0 0 {name=l129 lab=vn}
C {lab_pin.sym} 1420 1560 0 1 {name=l130 lab=vss}
T {4 of 8, as NN5_1} 2170 1540 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1560 0 0 {name=NN5_4 model=nmos_slvt nfin=24}
C {lab_pin.sym} 2120 1530 0 1 {name=l131 lab=ib_pump}
C {lab_pin.sym} 2120 1590 0 1 {name=l132 lab=sink_pump}
C {lab_pin.sym} 2080 1560 0 0 {name=l133 lab=vn}
C {lab_pin.sym} 2120 1560 0 1 {name=l134 lab=vss}
T {5 of 8, as NN5_1} 2870 1540 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1560 0 0 {name=NN5_5 model=nmos_slvt nfin=24}
C {lab_pin.sym} 2820 1530 0 1 {name=l135 lab=ib_pump}
C {lab_pin.sym} 2820 1590 0 1 {name=l136 lab=sink_pump}
C {lab_pin.sym} 2780 1560 0 0 {name=l137 lab=vn}
C {lab_pin.sym} 2820 1560 0 1 {name=l138 lab=vss}
T {6 of 8, as NN5_1} 3570 1540 0 0 0.2 0.2 {}
C {nfet.sym} 3500 1560 0 0 {name=NN5_6 model=nmos_slvt nfin=24}
C {lab_pin.sym} 3520 1530 0 1 {name=l139 lab=ib_pump}
C {lab_pin.sym} 3520 1590 0 1 {name=l140 lab=sink_pump}
C {lab_pin.sym} 3480 1560 0 0 {name=l141 lab=vn}
C {lab_pin.sym} 3520 1560 0 1 {name=l142 lab=vss}
T {7 of 8, as NN5_1} 4270 1540 0 0 0.2 0.2 {}
C {nfet.sym} 4200 1560 0 0 {name=NN5_7 model=nmos_slvt nfin=24}
C {lab_pin.sym} 4220 1530 0 1 {name=l143 lab=ib_pump}
C {lab_pin.sym} 4220 1590 0 1 {name=l144 lab=sink_pump}
C {lab_pin.sym} 4180 1560 0 0 {name=l145 lab=vn}
C {lab_pin.sym} 4220 1560 0 1 {name=l146 lab=vss}
T {8 of 8, as NN5_1} 4970 1540 0 0 0.2 0.2 {}
C {nfet.sym} 4900 1560 0 0 {name=NN5_8 model=nmos_slvt nfin=24}
C {lab_pin.sym} 4920 1530 0 1 {name=l147 lab=ib_pump}
C {lab_pin.sym} 4920 1590 0 1 {name=l148 lab=sink_pump}
C {lab_pin.sym} 4880 1560 0 0 {name=l149 lab=vn}
C {lab_pin.sym} 4920 1560 0 1 {name=l150 lab=vss}
T {15.8k: equal to R1, 160 mV} 5670 1540 0 0 0.2 0.2 {}
C {resistor.sym} 5600 1560 0 0 {name=R5 value=15.8k}
C {lab_pin.sym} 5600 1530 0 1 {name=l151 lab=sink_pump}
C {lab_pin.sym} 5600 1590 0 1 {name=l152 lab=vss}
T {8 x 24 fins slvt: copy of NN2} 70 1800 0 0 0.2 0.2 {}
C {nfet.sym} 0 1820 0 0 {name=NN6_1 model=nmos_slvt nfin=24}
C {lab_pin.sym} 20 1790 0 1 {name=l153 lab=ib_dac}
C {lab_pin.sym} 20 1850 0 1 {name=l154 lab=sink_dac}
C {lab_pin.sym} -20 1820 0 0 {name=l155 lab=vn}
C {lab_pin.sym} 20 1820 0 1 {name=l156 lab=vss}
T {2 of 8, as NN6_1} 770 1800 0 0 0.2 0.2 {}
C {nfet.sym} 700 1820 0 0 {name=NN6_2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 720 1790 0 1 {name=l157 lab=ib_dac}
C {lab_pin.sym} 720 1850 0 1 {name=l158 lab=sink_dac}
C {lab_pin.sym} 680 1820 0 0 {name=l159 lab=vn}
C {lab_pin.sym} 720 1820 0 1 {name=l160 lab=vss}
T {3 of 8, as NN6_1} 1470 1800 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1820 0 0 {name=NN6_3 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1420 1790 0 1 {name=l161 lab=ib_dac}
C {lab_pin.sym} 1420 1850 0 1 {name=l162 lab=sink_dac}
C {lab_pin.sym} 1380 1820 0 0 {name=l163 lab=vn}
C {lab_pin.sym} 1420 1820 0 1 {name=l164 lab=vss}
T {4 of 8, as NN6_1} 2170 1800 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1820 0 0 {name=NN6_4 model=nmos_slvt nfin=24}
C {lab_pin.sym} 2120 1790 0 1 {name=l165 lab=ib_dac}
C {lab_pin.sym} 2120 1850 0 1 {name=l166 lab=sink_dac}
C {lab_pin.sym} 2080 1820 0 0 {name=l167 lab=vn}
C {lab_pin.sym} 2120 1820 0 1 {name=l168 lab=vss}
T {5 of 8, as NN6_1} 2870 1800 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1820 0 0 {name=NN6_5 model=nmos_slvt nfin=24}
C {lab_pin.sym} 2820 1790 0 1 {name=l169 lab=ib_dac}
C {lab_pin.sym} 2820 1850 0 1 {name=l170 lab=sink_dac}
C {lab_pin.sym} 2780 1820 0 0 {name=l171 lab=vn}
C {lab_pin.sym} 2820 1820 0 1 {name=l172 lab=vss}
T {6 of 8, as NN6_1} 3570 1800 0 0 0.2 0.2 {}
C {nfet.sym} 3500 1820 0 0 {name=NN6_6 model=nmos_slvt nfin=24}
C {lab_pin.sym} 3520 1790 0 1 {name=l173 lab=ib_dac}
C {lab_pin.sym} 3520 1850 0 1 {name=l174 lab=sink_dac}
C {lab_pin.sym} 3480 1820 0 0 {name=l175 lab=vn}
C {lab_pin.sym} 3520 1820 0 1 {name=l176 lab=vss}
T {7 of 8, as NN6_1} 4270 1800 0 0 0.2 0.2 {}
C {nfet.sym} 4200 1820 0 0 {name=NN6_7 model=nmos_slvt nfin=24}
C {lab_pin.sym} 4220 1790 0 1 {name=l177 lab=ib_dac}
C {lab_pin.sym} 4220 1850 0 1 {name=l178 lab=sink_dac}
C {lab_pin.sym} 4180 1820 0 0 {name=l179 lab=vn}
C {lab_pin.sym} 4220 1820 0 1 {name=l180 lab=vss}
T {8 of 8, as NN6_1} 4970 1800 0 0 0.2 0.2 {}
C {nfet.sym} 4900 1820 0 0 {name=NN6_8 model=nmos_slvt nfin=24}
C {lab_pin.sym} 4920 1790 0 1 {name=l181 lab=ib_dac}
C {lab_pin.sym} 4920 1850 0 1 {name=l182 lab=sink_dac}
C {lab_pin.sym} 4880 1820 0 0 {name=l183 lab=vn}
C {lab_pin.sym} 4920 1820 0 1 {name=l184 lab=vss}
T {15.8k: equal to R1} 5670 1800 0 0 0.2 0.2 {}
C {resistor.sym} 5600 1820 0 0 {name=R6 value=15.8k}
C {lab_pin.sym} 5600 1790 0 1 {name=l185 lab=sink_dac}
C {lab_pin.sym} 5600 1850 0 1 {name=l186 lab=vss}
T {8 x 24 fins slvt: copy of NN2} 70 2060 0 0 0.2 0.2 {}
C {nfet.sym} 0 2080 0 0 {name=NN7_1 model=nmos_slvt nfin=24}
C {lab_pin.sym} 20 2050 0 1 {name=l187 lab=ib_gm}
C {lab_pin.sym} 20 2110 0 1 {name=l188 lab=sink_gm}
C {lab_pin.sym} -20 2080 0 0 {name=l189 lab=vn}
C {lab_pin.sym} 20 2080 0 1 {name=l190 lab=vss}
T {2 of 8, as NN7_1} 770 2060 0 0 0.2 0.2 {}
C {nfet.sym} 700 2080 0 0 {name=NN7_2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 720 2050 0 1 {name=l191 lab=ib_gm}
C {lab_pin.sym} 720 2110 0 1 {name=l192 lab=sink_gm}
C {lab_pin.sym} 680 2080 0 0 {name=l193 lab=vn}
C {lab_pin.sym} 720 2080 0 1 {name=l194 lab=vss}
T {3 of 8, as NN7_1} 1470 2060 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2080 0 0 {name=NN7_3 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1420 2050 0 1 {name=l195 lab=ib_gm}
C {lab_pin.sym} 1420 2110 0 1 {name=l196 lab=sink_gm}
C {lab_pin.sym} 1380 2080 0 0 {name=l197 lab=vn}
C {lab_pin.sym} 1420 2080 0 1 {name=l198 lab=vss}
T {4 of 8, as NN7_1} 2170 2060 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2080 0 0 {name=NN7_4 model=nmos_slvt nfin=24}
C {lab_pin.sym} 2120 2050 0 1 {name=l199 lab=ib_gm}
C {lab_pin.sym} 2120 2110 0 1 {name=l200 lab=sink_gm}
C {lab_pin.sym} 2080 2080 0 0 {name=l201 lab=vn}
C {lab_pin.sym} 2120 2080 0 1 {name=l202 lab=vss}
T {5 of 8, as NN7_1} 2870 2060 0 0 0.2 0.2 {}
C {nfet.sym} 2800 2080 0 0 {name=NN7_5 model=nmos_slvt nfin=24}
C {lab_pin.sym} 2820 2050 0 1 {name=l203 lab=ib_gm}
C {lab_pin.sym} 2820 2110 0 1 {name=l204 lab=sink_gm}
C {lab_pin.sym} 2780 2080 0 0 {name=l205 lab=vn}
C {lab_pin.sym} 2820 2080 0 1 {name=l206 lab=vss}
T {6 of 8, as NN7_1} 3570 2060 0 0 0.2 0.2 {}
C {nfet.sym} 3500 2080 0 0 {name=NN7_6 model=nmos_slvt nfin=24}
C {lab_pin.sym} 3520 2050 0 1 {name=l207 lab=ib_gm}
C {lab_pin.sym} 3520 2110 0 1 {name=l208 lab=sink_gm}
C {lab_pin.sym} 3480 2080 0 0 {name=l209 lab=vn}
C {lab_pin.sym} 3520 2080 0 1 {name=l210 lab=vss}
T {7 of 8, as NN7_1} 4270 2060 0 0 0.2 0.2 {}
C {nfet.sym} 4200 2080 0 0 {name=NN7_7 model=nmos_slvt nfin=24}
C {lab_pin.sym} 4220 2050 0 1 {name=l211 lab=ib_gm}
C {lab_pin.sym} 4220 2110 0 1 {name=l212 lab=sink_gm}
C {lab_pin.sym} 4180 2080 0 0 {name=l213 lab=vn}
C {lab_pin.sym} 4220 2080 0 1 {name=l214 lab=vss}
T {8 of 8, as NN7_1} 4970 2060 0 0 0.2 0.2 {}
C {nfet.sym} 4900 2080 0 0 {name=NN7_8 model=nmos_slvt nfin=24}
C {lab_pin.sym} 4920 2050 0 1 {name=l215 lab=ib_gm}
C {lab_pin.sym} 4920 2110 0 1 {name=l216 lab=sink_gm}
C {lab_pin.sym} 4880 2080 0 0 {name=l217 lab=vn}
C {lab_pin.sym} 4920 2080 0 1 {name=l218 lab=vss}
T {15.8k: equal to R1} 5670 2060 0 0 0.2 0.2 {}
C {resistor.sym} 5600 2080 0 0 {name=R7 value=15.8k}
C {lab_pin.sym} 5600 2050 0 1 {name=l219 lab=sink_gm}
C {lab_pin.sym} 5600 2110 0 1 {name=l220 lab=vss}
T {vcm buffer} -500 2320 0 0 0.4 0.4 {}
T {100k: vdd/2 reference at 3.5 uA} 70 2320 0 0 0.2 0.2 {}
C {resistor.sym} 0 2340 0 0 {name=R2 value=100k}
C {lab_pin.sym} 0 2310 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 0 2370 0 1 {name=l222 lab=vref}
T {100k: equal to R2} 770 2320 0 0 0.2 0.2 {}
C {resistor.sym} 700 2340 0 0 {name=R3 value=100k}
C {lab_pin.sym} 700 2310 0 1 {name=l223 lab=vref}
C {lab_pin.sym} 700 2370 0 1 {name=l224 lab=vss}
T {nfin=16: 20 uA tail, twice NN1} 1470 2320 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2340 0 0 {name=NN8 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1420 2310 0 1 {name=l225 lab=tail}
C {lab_pin.sym} 1420 2370 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1380 2340 0 0 {name=l227 lab=vn}
C {lab_pin.sym} 1420 2340 0 1 {name=l228 lab=vss}
T {nfin=4 slvt: low Vgs keeps NN8 saturated at vcm = 0.33 V (ss)} 70 2580 0 0 0.2 0.2 {}
C {nfet.sym} 0 2600 0 0 {name=NN9 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 2570 0 1 {name=l229 lab=mirror}
C {lab_pin.sym} 20 2630 0 1 {name=l230 lab=tail}
C {lab_pin.sym} -20 2600 0 0 {name=l231 lab=vcm}
C {lab_pin.sym} 20 2600 0 1 {name=l232 lab=vss}
T {nfin=4 slvt: matches NN9} 770 2580 0 0 0.2 0.2 {}
C {nfet.sym} 700 2600 0 0 {name=NN10 model=nmos_slvt nfin=4}
C {lab_pin.sym} 720 2570 0 1 {name=l233 lab=drive}
C {lab_pin.sym} 720 2630 0 1 {name=l234 lab=tail}
C {lab_pin.sym} 680 2600 0 0 {name=l235 lab=vref}
C {lab_pin.sym} 720 2600 0 1 {name=l236 lab=vss}
T {nfin=4: same current per fin as NP7, so drive rests at the NP7 bias} 1470 2580 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2600 0 0 {name=NP5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 2570 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1420 2630 0 1 {name=l238 lab=mirror}
C {lab_pin.sym} 1380 2600 0 0 {name=l239 lab=mirror}
C {lab_pin.sym} 1420 2600 0 1 {name=l240 lab=vdd}
T {nfin=4: matches NP5} 2170 2580 0 0 0.2 0.2 {}
C {pfet.sym} 2100 2600 0 0 {name=NP6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2120 2570 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2120 2630 0 1 {name=l242 lab=drive}
C {lab_pin.sym} 2080 2600 0 0 {name=l243 lab=mirror}
C {lab_pin.sym} 2120 2600 0 1 {name=l244 lab=vdd}
T {40k: lag network, phase margin above 70 degrees with 4 to 6 pF} 2870 2580 0 0 0.2 0.2 {}
C {resistor.sym} 2800 2600 0 0 {name=R4 value=40k}
C {lab_pin.sym} 2800 2570 0 1 {name=l245 lab=drive}
C {lab_pin.sym} 2800 2630 0 1 {name=l246 lab=lag}
T {120f: lag zero near 30 MHz, recovery within 25 ns} 3570 2580 0 0 0.2 0.2 {}
C {capacitor.sym} 3500 2600 0 0 {name=C1 value=120f}
C {lab_pin.sym} 3500 2570 0 1 {name=l247 lab=lag}
C {lab_pin.sym} 3500 2630 0 1 {name=l248 lab=vdd}
T {nfin=48: 120 uA at rest, about 200 uA when sourcing 80 uA} 70 2840 0 0 0.2 0.2 {}
C {pfet.sym} 0 2860 0 0 {name=NP7 model=pmos_lvt nfin=48}
C {lab_pin.sym} 20 2830 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 20 2890 0 1 {name=l250 lab=vcm}
C {lab_pin.sym} -20 2860 0 0 {name=l251 lab=drive}
C {lab_pin.sym} 20 2860 0 1 {name=l252 lab=vdd}
T {nfin=96: 120 uA class-A sink, 12 times NN1} 770 2840 0 0 0.2 0.2 {}
C {nfet.sym} 700 2860 0 0 {name=NN11 model=nmos_lvt nfin=96}
C {lab_pin.sym} 720 2830 0 1 {name=l253 lab=vcm}
C {lab_pin.sym} 720 2890 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 680 2860 0 0 {name=l255 lab=vn}
C {lab_pin.sym} 720 2860 0 1 {name=l256 lab=vss}
