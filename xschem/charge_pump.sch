v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* charge_pump.sch  Binary-weighted charge pump, 2.5 uA per LSB
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=enable}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=c0}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=c1}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=c2}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=c3}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=c4}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=ib}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=out}
T {bias} -40 -160 0 0 0.3 0.3 {}
T {nfin=4: reference diode, 4 units carry the 10 uA of ib} 60 -45 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=reference_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=4: reference diode, 4 units carry the 10 uA of ib} 60 155 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=NP2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=reference_1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {nfin=4: copies ib into the sink diode} 60 355 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=NP3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=feed_1}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {nfin=4: copies ib into the sink diode} 60 555 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=NP4 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=feed_1}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=nbias}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
T {nfin=4: sink diode, 4 units} 60 755 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=NN1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=sink_reference_1}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {nfin=4: sink diode, 4 units} 60 955 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=NN2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=nbias}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=sink_reference_1}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {100f: holds the source gates against kick-back} 30 1155 0 0 0.2 0.2 {}
C {capacitor.sym} 0 1200 0 0 {name=C1 value=100f}
C {lab_pin.sym} 0 1170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 1230 0 1 {name=l26 lab=ib}
T {100f: holds the sink gates against kick-back} 30 1355 0 0 0.2 0.2 {}
C {capacitor.sym} 0 1400 0 0 {name=C2 value=100f}
C {lab_pin.sym} 0 1370 0 1 {name=l27 lab=nbias}
C {lab_pin.sym} 0 1430 0 1 {name=l28 lab=vss}
T {bit 0, weight 1} 280 -160 0 0 0.3 0.3 {}
T {nfin=1: static select logic, minimum size} 380 -45 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=NP5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 340 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l30 lab=c0}
C {lab_pin.sym} 340 30 0 1 {name=l31 lab=select0_b}
C {lab_pin.sym} 340 0 0 1 {name=l32 lab=vdd}
T {nfin=1: static select logic, minimum size} 380 155 0 0 0.2 0.2 {}
C {pfet.sym} 320 200 0 0 {name=NP6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 340 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l34 lab=enable}
C {lab_pin.sym} 340 230 0 1 {name=l35 lab=select0_b}
C {lab_pin.sym} 340 200 0 1 {name=l36 lab=vdd}
T {nfin=1: static select logic, minimum size} 380 355 0 0 0.2 0.2 {}
C {nfet.sym} 320 400 0 0 {name=NN3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 370 0 1 {name=l37 lab=select0_b}
C {lab_pin.sym} 300 400 0 0 {name=l38 lab=c0}
C {lab_pin.sym} 340 430 0 1 {name=l39 lab=select0_stack}
C {lab_pin.sym} 340 400 0 1 {name=l40 lab=vss}
T {nfin=1: static select logic, minimum size} 380 555 0 0 0.2 0.2 {}
C {nfet.sym} 320 600 0 0 {name=NN4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 570 0 1 {name=l41 lab=select0_stack}
C {lab_pin.sym} 300 600 0 0 {name=l42 lab=enable}
C {lab_pin.sym} 340 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 340 600 0 1 {name=l44 lab=vss}
T {nfin=1: static select logic, minimum size} 380 755 0 0 0.2 0.2 {}
C {pfet.sym} 320 800 0 0 {name=NP7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 340 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 300 800 0 0 {name=l46 lab=select0_b}
C {lab_pin.sym} 340 830 0 1 {name=l47 lab=select0}
C {lab_pin.sym} 340 800 0 1 {name=l48 lab=vdd}
T {nfin=1: static select logic, minimum size} 380 955 0 0 0.2 0.2 {}
C {nfet.sym} 320 1000 0 0 {name=NN5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 970 0 1 {name=l49 lab=select0}
C {lab_pin.sym} 300 1000 0 0 {name=l50 lab=select0_b}
C {lab_pin.sym} 340 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 340 1000 0 1 {name=l52 lab=vss}
T {nfin=1: 1 x 2.5 uA, fins scale with the bit} 380 1155 0 0 0.2 0.2 {}
C {pfet.sym} 320 1200 0 0 {name=NP8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 340 1170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 300 1200 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 340 1230 0 1 {name=l55 lab=source0_1}
C {lab_pin.sym} 340 1200 0 1 {name=l56 lab=vdd}
T {nfin=1: 1 x 2.5 uA, fins scale with the bit} 380 1355 0 0 0.2 0.2 {}
C {pfet.sym} 320 1400 0 0 {name=NP9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 340 1370 0 1 {name=l57 lab=source0_1}
C {lab_pin.sym} 300 1400 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 340 1430 0 1 {name=l59 lab=source0}
C {lab_pin.sym} 340 1400 0 1 {name=l60 lab=vdd}
T {nfin=1: 1 x 2.5 uA, fins scale with the bit} 380 1555 0 0 0.2 0.2 {}
C {nfet.sym} 320 1600 0 0 {name=NN6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 1570 0 1 {name=l61 lab=sink0_1}
C {lab_pin.sym} 300 1600 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 340 1630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 340 1600 0 1 {name=l64 lab=vss}
T {nfin=1: 1 x 2.5 uA, fins scale with the bit} 380 1755 0 0 0.2 0.2 {}
C {nfet.sym} 320 1800 0 0 {name=NN7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 1770 0 1 {name=l65 lab=sink0}
C {lab_pin.sym} 300 1800 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 340 1830 0 1 {name=l67 lab=sink0_1}
C {lab_pin.sym} 340 1800 0 1 {name=l68 lab=vss}
T {nfin=2: 2 fins per unit keep the select drop small} 380 1955 0 0 0.2 0.2 {}
C {pfet.sym} 320 2000 0 0 {name=NP10 model=pmos_slvt nfin=2}
C {lab_pin.sym} 340 1970 0 1 {name=l69 lab=source0}
C {lab_pin.sym} 300 2000 0 0 {name=l70 lab=select0_b}
C {lab_pin.sym} 340 2030 0 1 {name=l71 lab=pcommon}
C {lab_pin.sym} 340 2000 0 1 {name=l72 lab=vdd}
T {nfin=2: 2 fins per unit keep the select drop small} 380 2155 0 0 0.2 0.2 {}
C {nfet.sym} 320 2200 0 0 {name=NN8 model=nmos_slvt nfin=2}
C {lab_pin.sym} 340 2170 0 1 {name=l73 lab=ncommon}
C {lab_pin.sym} 300 2200 0 0 {name=l74 lab=select0}
C {lab_pin.sym} 340 2230 0 1 {name=l75 lab=sink0}
C {lab_pin.sym} 340 2200 0 1 {name=l76 lab=vss}
T {nfin=1: idle branch runs its source into its sink, so no node floats} 700 -45 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=NN9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 -30 0 1 {name=l77 lab=source0}
C {lab_pin.sym} 620 0 0 0 {name=l78 lab=select0_b}
C {lab_pin.sym} 660 30 0 1 {name=l79 lab=sink0}
C {lab_pin.sym} 660 0 0 1 {name=l80 lab=vss}
T {bit 1, weight 2} 920 -160 0 0 0.3 0.3 {}
T {nfin=1: static select logic, minimum size} 1020 -45 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=NP11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l82 lab=c1}
C {lab_pin.sym} 980 30 0 1 {name=l83 lab=select1_b}
C {lab_pin.sym} 980 0 0 1 {name=l84 lab=vdd}
T {nfin=1: static select logic, minimum size} 1020 155 0 0 0.2 0.2 {}
C {pfet.sym} 960 200 0 0 {name=NP12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l86 lab=enable}
C {lab_pin.sym} 980 230 0 1 {name=l87 lab=select1_b}
C {lab_pin.sym} 980 200 0 1 {name=l88 lab=vdd}
T {nfin=1: static select logic, minimum size} 1020 355 0 0 0.2 0.2 {}
C {nfet.sym} 960 400 0 0 {name=NN10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 370 0 1 {name=l89 lab=select1_b}
C {lab_pin.sym} 940 400 0 0 {name=l90 lab=c1}
C {lab_pin.sym} 980 430 0 1 {name=l91 lab=select1_stack}
C {lab_pin.sym} 980 400 0 1 {name=l92 lab=vss}
T {nfin=1: static select logic, minimum size} 1020 555 0 0 0.2 0.2 {}
C {nfet.sym} 960 600 0 0 {name=NN11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 570 0 1 {name=l93 lab=select1_stack}
C {lab_pin.sym} 940 600 0 0 {name=l94 lab=enable}
C {lab_pin.sym} 980 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l96 lab=vss}
T {nfin=1: static select logic, minimum size} 1020 755 0 0 0.2 0.2 {}
C {pfet.sym} 960 800 0 0 {name=NP13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 980 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l98 lab=select1_b}
C {lab_pin.sym} 980 830 0 1 {name=l99 lab=select1}
C {lab_pin.sym} 980 800 0 1 {name=l100 lab=vdd}
T {nfin=1: static select logic, minimum size} 1020 955 0 0 0.2 0.2 {}
C {nfet.sym} 960 1000 0 0 {name=NN12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 980 970 0 1 {name=l101 lab=select1}
C {lab_pin.sym} 940 1000 0 0 {name=l102 lab=select1_b}
C {lab_pin.sym} 980 1030 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 980 1000 0 1 {name=l104 lab=vss}
T {nfin=2: 2 x 2.5 uA, fins scale with the bit} 1020 1155 0 0 0.2 0.2 {}
C {pfet.sym} 960 1200 0 0 {name=NP14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 1170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 980 1230 0 1 {name=l107 lab=source1_1}
C {lab_pin.sym} 980 1200 0 1 {name=l108 lab=vdd}
T {nfin=2: 2 x 2.5 uA, fins scale with the bit} 1020 1355 0 0 0.2 0.2 {}
C {pfet.sym} 960 1400 0 0 {name=NP15 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 1370 0 1 {name=l109 lab=source1_1}
C {lab_pin.sym} 940 1400 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 980 1430 0 1 {name=l111 lab=source1}
C {lab_pin.sym} 980 1400 0 1 {name=l112 lab=vdd}
T {nfin=2: 2 x 2.5 uA, fins scale with the bit} 1020 1555 0 0 0.2 0.2 {}
C {nfet.sym} 960 1600 0 0 {name=NN13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 1570 0 1 {name=l113 lab=sink1_1}
C {lab_pin.sym} 940 1600 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 980 1630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 980 1600 0 1 {name=l116 lab=vss}
T {nfin=2: 2 x 2.5 uA, fins scale with the bit} 1020 1755 0 0 0.2 0.2 {}
C {nfet.sym} 960 1800 0 0 {name=NN14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 1770 0 1 {name=l117 lab=sink1}
C {lab_pin.sym} 940 1800 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 980 1830 0 1 {name=l119 lab=sink1_1}
C {lab_pin.sym} 980 1800 0 1 {name=l120 lab=vss}
T {nfin=4: 2 fins per unit keep the select drop small} 1020 1955 0 0 0.2 0.2 {}
C {pfet.sym} 960 2000 0 0 {name=NP16 model=pmos_slvt nfin=4}
C {lab_pin.sym} 980 1970 0 1 {name=l121 lab=source1}
C {lab_pin.sym} 940 2000 0 0 {name=l122 lab=select1_b}
C {lab_pin.sym} 980 2030 0 1 {name=l123 lab=pcommon}
C {lab_pin.sym} 980 2000 0 1 {name=l124 lab=vdd}
T {nfin=4: 2 fins per unit keep the select drop small} 1020 2155 0 0 0.2 0.2 {}
C {nfet.sym} 960 2200 0 0 {name=NN15 model=nmos_slvt nfin=4}
C {lab_pin.sym} 980 2170 0 1 {name=l125 lab=ncommon}
C {lab_pin.sym} 940 2200 0 0 {name=l126 lab=select1}
C {lab_pin.sym} 980 2230 0 1 {name=l127 lab=sink1}
C {lab_pin.sym} 980 2200 0 1 {name=l128 lab=vss}
T {nfin=1: idle branch runs its source into its sink, so no node floats} 1340 -45 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=NN16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l129 lab=source1}
C {lab_pin.sym} 1260 0 0 0 {name=l130 lab=select1_b}
C {lab_pin.sym} 1300 30 0 1 {name=l131 lab=sink1}
C {lab_pin.sym} 1300 0 0 1 {name=l132 lab=vss}
T {bit 2, weight 4} 1560 -160 0 0 0.3 0.3 {}
T {nfin=1: static select logic, minimum size} 1660 -45 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=NP17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l134 lab=c2}
C {lab_pin.sym} 1620 30 0 1 {name=l135 lab=select2_b}
C {lab_pin.sym} 1620 0 0 1 {name=l136 lab=vdd}
T {nfin=1: static select logic, minimum size} 1660 155 0 0 0.2 0.2 {}
C {pfet.sym} 1600 200 0 0 {name=NP18 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l138 lab=enable}
C {lab_pin.sym} 1620 230 0 1 {name=l139 lab=select2_b}
C {lab_pin.sym} 1620 200 0 1 {name=l140 lab=vdd}
T {nfin=1: static select logic, minimum size} 1660 355 0 0 0.2 0.2 {}
C {nfet.sym} 1600 400 0 0 {name=NN17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 370 0 1 {name=l141 lab=select2_b}
C {lab_pin.sym} 1580 400 0 0 {name=l142 lab=c2}
C {lab_pin.sym} 1620 430 0 1 {name=l143 lab=select2_stack}
C {lab_pin.sym} 1620 400 0 1 {name=l144 lab=vss}
T {nfin=1: static select logic, minimum size} 1660 555 0 0 0.2 0.2 {}
C {nfet.sym} 1600 600 0 0 {name=NN18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 570 0 1 {name=l145 lab=select2_stack}
C {lab_pin.sym} 1580 600 0 0 {name=l146 lab=enable}
C {lab_pin.sym} 1620 630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l148 lab=vss}
T {nfin=1: static select logic, minimum size} 1660 755 0 0 0.2 0.2 {}
C {pfet.sym} 1600 800 0 0 {name=NP19 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 770 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l150 lab=select2_b}
C {lab_pin.sym} 1620 830 0 1 {name=l151 lab=select2}
C {lab_pin.sym} 1620 800 0 1 {name=l152 lab=vdd}
T {nfin=1: static select logic, minimum size} 1660 955 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1000 0 0 {name=NN19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 970 0 1 {name=l153 lab=select2}
C {lab_pin.sym} 1580 1000 0 0 {name=l154 lab=select2_b}
C {lab_pin.sym} 1620 1030 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l156 lab=vss}
T {nfin=4: 4 x 2.5 uA, fins scale with the bit} 1660 1155 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1200 0 0 {name=NP20 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 1170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l158 lab=ib}
C {lab_pin.sym} 1620 1230 0 1 {name=l159 lab=source2_1}
C {lab_pin.sym} 1620 1200 0 1 {name=l160 lab=vdd}
T {nfin=4: 4 x 2.5 uA, fins scale with the bit} 1660 1355 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1400 0 0 {name=NP21 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1620 1370 0 1 {name=l161 lab=source2_1}
C {lab_pin.sym} 1580 1400 0 0 {name=l162 lab=ib}
C {lab_pin.sym} 1620 1430 0 1 {name=l163 lab=source2}
C {lab_pin.sym} 1620 1400 0 1 {name=l164 lab=vdd}
T {nfin=4: 4 x 2.5 uA, fins scale with the bit} 1660 1555 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1600 0 0 {name=NN20 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1620 1570 0 1 {name=l165 lab=sink2_1}
C {lab_pin.sym} 1580 1600 0 0 {name=l166 lab=nbias}
C {lab_pin.sym} 1620 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l168 lab=vss}
T {nfin=4: 4 x 2.5 uA, fins scale with the bit} 1660 1755 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1800 0 0 {name=NN21 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1620 1770 0 1 {name=l169 lab=sink2}
C {lab_pin.sym} 1580 1800 0 0 {name=l170 lab=nbias}
C {lab_pin.sym} 1620 1830 0 1 {name=l171 lab=sink2_1}
C {lab_pin.sym} 1620 1800 0 1 {name=l172 lab=vss}
T {nfin=8: 2 fins per unit keep the select drop small} 1660 1955 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2000 0 0 {name=NP22 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1620 1970 0 1 {name=l173 lab=source2}
C {lab_pin.sym} 1580 2000 0 0 {name=l174 lab=select2_b}
C {lab_pin.sym} 1620 2030 0 1 {name=l175 lab=pcommon}
C {lab_pin.sym} 1620 2000 0 1 {name=l176 lab=vdd}
T {nfin=8: 2 fins per unit keep the select drop small} 1660 2155 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2200 0 0 {name=NN22 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1620 2170 0 1 {name=l177 lab=ncommon}
C {lab_pin.sym} 1580 2200 0 0 {name=l178 lab=select2}
C {lab_pin.sym} 1620 2230 0 1 {name=l179 lab=sink2}
C {lab_pin.sym} 1620 2200 0 1 {name=l180 lab=vss}
T {nfin=1: idle branch runs its source into its sink, so no node floats} 1980 -45 0 0 0.2 0.2 {}
C {nfet.sym} 1920 0 0 0 {name=NN23 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1940 -30 0 1 {name=l181 lab=source2}
C {lab_pin.sym} 1900 0 0 0 {name=l182 lab=select2_b}
C {lab_pin.sym} 1940 30 0 1 {name=l183 lab=sink2}
C {lab_pin.sym} 1940 0 0 1 {name=l184 lab=vss}
T {bit 3, weight 8} 2200 -160 0 0 0.3 0.3 {}
T {nfin=1: static select logic, minimum size} 2300 -45 0 0 0.2 0.2 {}
C {pfet.sym} 2240 0 0 0 {name=NP23 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 -30 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l186 lab=c3}
C {lab_pin.sym} 2260 30 0 1 {name=l187 lab=select3_b}
C {lab_pin.sym} 2260 0 0 1 {name=l188 lab=vdd}
T {nfin=1: static select logic, minimum size} 2300 155 0 0 0.2 0.2 {}
C {pfet.sym} 2240 200 0 0 {name=NP24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 170 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2220 200 0 0 {name=l190 lab=enable}
C {lab_pin.sym} 2260 230 0 1 {name=l191 lab=select3_b}
C {lab_pin.sym} 2260 200 0 1 {name=l192 lab=vdd}
T {nfin=1: static select logic, minimum size} 2300 355 0 0 0.2 0.2 {}
C {nfet.sym} 2240 400 0 0 {name=NN24 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 370 0 1 {name=l193 lab=select3_b}
C {lab_pin.sym} 2220 400 0 0 {name=l194 lab=c3}
C {lab_pin.sym} 2260 430 0 1 {name=l195 lab=select3_stack}
C {lab_pin.sym} 2260 400 0 1 {name=l196 lab=vss}
T {nfin=1: static select logic, minimum size} 2300 555 0 0 0.2 0.2 {}
C {nfet.sym} 2240 600 0 0 {name=NN25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 570 0 1 {name=l197 lab=select3_stack}
C {lab_pin.sym} 2220 600 0 0 {name=l198 lab=enable}
C {lab_pin.sym} 2260 630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2260 600 0 1 {name=l200 lab=vss}
T {nfin=1: static select logic, minimum size} 2300 755 0 0 0.2 0.2 {}
C {pfet.sym} 2240 800 0 0 {name=NP25 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2260 770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2220 800 0 0 {name=l202 lab=select3_b}
C {lab_pin.sym} 2260 830 0 1 {name=l203 lab=select3}
C {lab_pin.sym} 2260 800 0 1 {name=l204 lab=vdd}
T {nfin=1: static select logic, minimum size} 2300 955 0 0 0.2 0.2 {}
C {nfet.sym} 2240 1000 0 0 {name=NN26 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2260 970 0 1 {name=l205 lab=select3}
C {lab_pin.sym} 2220 1000 0 0 {name=l206 lab=select3_b}
C {lab_pin.sym} 2260 1030 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2260 1000 0 1 {name=l208 lab=vss}
T {nfin=8: 8 x 2.5 uA, fins scale with the bit} 2300 1155 0 0 0.2 0.2 {}
C {pfet.sym} 2240 1200 0 0 {name=NP26 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2260 1170 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2220 1200 0 0 {name=l210 lab=ib}
C {lab_pin.sym} 2260 1230 0 1 {name=l211 lab=source3_1}
C {lab_pin.sym} 2260 1200 0 1 {name=l212 lab=vdd}
T {nfin=8: 8 x 2.5 uA, fins scale with the bit} 2300 1355 0 0 0.2 0.2 {}
C {pfet.sym} 2240 1400 0 0 {name=NP27 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2260 1370 0 1 {name=l213 lab=source3_1}
C {lab_pin.sym} 2220 1400 0 0 {name=l214 lab=ib}
C {lab_pin.sym} 2260 1430 0 1 {name=l215 lab=source3}
C {lab_pin.sym} 2260 1400 0 1 {name=l216 lab=vdd}
T {nfin=8: 8 x 2.5 uA, fins scale with the bit} 2300 1555 0 0 0.2 0.2 {}
C {nfet.sym} 2240 1600 0 0 {name=NN27 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2260 1570 0 1 {name=l217 lab=sink3_1}
C {lab_pin.sym} 2220 1600 0 0 {name=l218 lab=nbias}
C {lab_pin.sym} 2260 1630 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2260 1600 0 1 {name=l220 lab=vss}
T {nfin=8: 8 x 2.5 uA, fins scale with the bit} 2300 1755 0 0 0.2 0.2 {}
C {nfet.sym} 2240 1800 0 0 {name=NN28 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2260 1770 0 1 {name=l221 lab=sink3}
C {lab_pin.sym} 2220 1800 0 0 {name=l222 lab=nbias}
C {lab_pin.sym} 2260 1830 0 1 {name=l223 lab=sink3_1}
C {lab_pin.sym} 2260 1800 0 1 {name=l224 lab=vss}
T {nfin=16: 2 fins per unit keep the select drop small} 2300 1955 0 0 0.2 0.2 {}
C {pfet.sym} 2240 2000 0 0 {name=NP28 model=pmos_slvt nfin=16}
C {lab_pin.sym} 2260 1970 0 1 {name=l225 lab=source3}
C {lab_pin.sym} 2220 2000 0 0 {name=l226 lab=select3_b}
C {lab_pin.sym} 2260 2030 0 1 {name=l227 lab=pcommon}
C {lab_pin.sym} 2260 2000 0 1 {name=l228 lab=vdd}
T {nfin=16: 2 fins per unit keep the select drop small} 2300 2155 0 0 0.2 0.2 {}
C {nfet.sym} 2240 2200 0 0 {name=NN29 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2260 2170 0 1 {name=l229 lab=ncommon}
C {lab_pin.sym} 2220 2200 0 0 {name=l230 lab=select3}
C {lab_pin.sym} 2260 2230 0 1 {name=l231 lab=sink3}
C {lab_pin.sym} 2260 2200 0 1 {name=l232 lab=vss}
T {nfin=2: idle branch runs its source into its sink, so no node floats} 2620 -45 0 0 0.2 0.2 {}
C {nfet.sym} 2560 0 0 0 {name=NN30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2580 -30 0 1 {name=l233 lab=source3}
C {lab_pin.sym} 2540 0 0 0 {name=l234 lab=select3_b}
C {lab_pin.sym} 2580 30 0 1 {name=l235 lab=sink3}
C {lab_pin.sym} 2580 0 0 1 {name=l236 lab=vss}
T {bit 4, weight 16} 2840 -160 0 0 0.3 0.3 {}
T {nfin=1: static select logic, minimum size} 2940 -45 0 0 0.2 0.2 {}
C {pfet.sym} 2880 0 0 0 {name=NP29 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2900 -30 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2860 0 0 0 {name=l238 lab=c4}
C {lab_pin.sym} 2900 30 0 1 {name=l239 lab=select4_b}
C {lab_pin.sym} 2900 0 0 1 {name=l240 lab=vdd}
T {nfin=1: static select logic, minimum size} 2940 155 0 0 0.2 0.2 {}
C {pfet.sym} 2880 200 0 0 {name=NP30 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2900 170 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2860 200 0 0 {name=l242 lab=enable}
C {lab_pin.sym} 2900 230 0 1 {name=l243 lab=select4_b}
C {lab_pin.sym} 2900 200 0 1 {name=l244 lab=vdd}
T {nfin=1: static select logic, minimum size} 2940 355 0 0 0.2 0.2 {}
C {nfet.sym} 2880 400 0 0 {name=NN31 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2900 370 0 1 {name=l245 lab=select4_b}
C {lab_pin.sym} 2860 400 0 0 {name=l246 lab=c4}
C {lab_pin.sym} 2900 430 0 1 {name=l247 lab=select4_stack}
C {lab_pin.sym} 2900 400 0 1 {name=l248 lab=vss}
T {nfin=1: static select logic, minimum size} 2940 555 0 0 0.2 0.2 {}
C {nfet.sym} 2880 600 0 0 {name=NN32 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2900 570 0 1 {name=l249 lab=select4_stack}
C {lab_pin.sym} 2860 600 0 0 {name=l250 lab=enable}
C {lab_pin.sym} 2900 630 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2900 600 0 1 {name=l252 lab=vss}
T {nfin=1: static select logic, minimum size} 2940 755 0 0 0.2 0.2 {}
C {pfet.sym} 2880 800 0 0 {name=NP31 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2900 770 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2860 800 0 0 {name=l254 lab=select4_b}
C {lab_pin.sym} 2900 830 0 1 {name=l255 lab=select4}
C {lab_pin.sym} 2900 800 0 1 {name=l256 lab=vdd}
T {nfin=1: static select logic, minimum size} 2940 955 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1000 0 0 {name=NN33 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2900 970 0 1 {name=l257 lab=select4}
C {lab_pin.sym} 2860 1000 0 0 {name=l258 lab=select4_b}
C {lab_pin.sym} 2900 1030 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2900 1000 0 1 {name=l260 lab=vss}
T {nfin=16: 16 x 2.5 uA, fins scale with the bit} 2940 1155 0 0 0.2 0.2 {}
C {pfet.sym} 2880 1200 0 0 {name=NP32 model=pmos_lvt nfin=16}
C {lab_pin.sym} 2900 1170 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 2860 1200 0 0 {name=l262 lab=ib}
C {lab_pin.sym} 2900 1230 0 1 {name=l263 lab=source4_1}
C {lab_pin.sym} 2900 1200 0 1 {name=l264 lab=vdd}
T {nfin=16: 16 x 2.5 uA, fins scale with the bit} 2940 1355 0 0 0.2 0.2 {}
C {pfet.sym} 2880 1400 0 0 {name=NP33 model=pmos_lvt nfin=16}
C {lab_pin.sym} 2900 1370 0 1 {name=l265 lab=source4_1}
C {lab_pin.sym} 2860 1400 0 0 {name=l266 lab=ib}
C {lab_pin.sym} 2900 1430 0 1 {name=l267 lab=source4}
C {lab_pin.sym} 2900 1400 0 1 {name=l268 lab=vdd}
T {nfin=16: 16 x 2.5 uA, fins scale with the bit} 2940 1555 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1600 0 0 {name=NN34 model=nmos_lvt nfin=16}
C {lab_pin.sym} 2900 1570 0 1 {name=l269 lab=sink4_1}
C {lab_pin.sym} 2860 1600 0 0 {name=l270 lab=nbias}
C {lab_pin.sym} 2900 1630 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2900 1600 0 1 {name=l272 lab=vss}
T {nfin=16: 16 x 2.5 uA, fins scale with the bit} 2940 1755 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1800 0 0 {name=NN35 model=nmos_lvt nfin=16}
C {lab_pin.sym} 2900 1770 0 1 {name=l273 lab=sink4}
C {lab_pin.sym} 2860 1800 0 0 {name=l274 lab=nbias}
C {lab_pin.sym} 2900 1830 0 1 {name=l275 lab=sink4_1}
C {lab_pin.sym} 2900 1800 0 1 {name=l276 lab=vss}
T {nfin=32: 2 fins per unit keep the select drop small} 2940 1955 0 0 0.2 0.2 {}
C {pfet.sym} 2880 2000 0 0 {name=NP34 model=pmos_slvt nfin=32}
C {lab_pin.sym} 2900 1970 0 1 {name=l277 lab=source4}
C {lab_pin.sym} 2860 2000 0 0 {name=l278 lab=select4_b}
C {lab_pin.sym} 2900 2030 0 1 {name=l279 lab=pcommon}
C {lab_pin.sym} 2900 2000 0 1 {name=l280 lab=vdd}
T {nfin=32: 2 fins per unit keep the select drop small} 2940 2155 0 0 0.2 0.2 {}
C {nfet.sym} 2880 2200 0 0 {name=NN36 model=nmos_slvt nfin=32}
C {lab_pin.sym} 2900 2170 0 1 {name=l281 lab=ncommon}
C {lab_pin.sym} 2860 2200 0 0 {name=l282 lab=select4}
C {lab_pin.sym} 2900 2230 0 1 {name=l283 lab=sink4}
C {lab_pin.sym} 2900 2200 0 1 {name=l284 lab=vss}
T {nfin=4: idle branch runs its source into its sink, so no node floats} 3260 -45 0 0 0.2 0.2 {}
C {nfet.sym} 3200 0 0 0 {name=NN37 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3220 -30 0 1 {name=l285 lab=source4}
C {lab_pin.sym} 3180 0 0 0 {name=l286 lab=select4_b}
C {lab_pin.sym} 3220 30 0 1 {name=l287 lab=sink4}
C {lab_pin.sym} 3220 0 0 1 {name=l288 lab=vss}
T {switches} 3480 -160 0 0 0.3 0.3 {}
T {nfin=24: slvt, sized for 78 uA at code 31} 3580 -45 0 0 0.2 0.2 {}
C {pfet.sym} 3520 0 0 0 {name=NP35 model=pmos_slvt nfin=24}
C {lab_pin.sym} 3540 -30 0 1 {name=l289 lab=pcommon}
C {lab_pin.sym} 3500 0 0 0 {name=l290 lab=upb}
C {lab_pin.sym} 3540 30 0 1 {name=l291 lab=out}
C {lab_pin.sym} 3540 0 0 1 {name=l292 lab=vdd}
T {nfin=24: steers idle up current into dummy} 3580 155 0 0 0.2 0.2 {}
C {pfet.sym} 3520 200 0 0 {name=NP36 model=pmos_slvt nfin=24}
C {lab_pin.sym} 3540 170 0 1 {name=l293 lab=pcommon}
C {lab_pin.sym} 3500 200 0 0 {name=l294 lab=up}
C {lab_pin.sym} 3540 230 0 1 {name=l295 lab=dummy}
C {lab_pin.sym} 3540 200 0 1 {name=l296 lab=vdd}
T {nfin=24: same fins as the up switch to match feedthrough} 3580 355 0 0 0.2 0.2 {}
C {nfet.sym} 3520 400 0 0 {name=NN38 model=nmos_slvt nfin=24}
C {lab_pin.sym} 3540 370 0 1 {name=l297 lab=out}
C {lab_pin.sym} 3500 400 0 0 {name=l298 lab=dn}
C {lab_pin.sym} 3540 430 0 1 {name=l299 lab=ncommon}
C {lab_pin.sym} 3540 400 0 1 {name=l300 lab=vss}
T {nfin=24: steers idle down current out of dummy} 3580 555 0 0 0.2 0.2 {}
C {nfet.sym} 3520 600 0 0 {name=NN39 model=nmos_slvt nfin=24}
C {lab_pin.sym} 3540 570 0 1 {name=l301 lab=dummy}
C {lab_pin.sym} 3500 600 0 0 {name=l302 lab=dnb}
C {lab_pin.sym} 3540 630 0 1 {name=l303 lab=ncommon}
C {lab_pin.sym} 3540 600 0 1 {name=l304 lab=vss}
T {replica amplifier, holds dummy at out} 3800 -160 0 0 0.3 0.3 {}
T {nfin=4: replica input pair, slvt for the 0.25 V input} 3900 -45 0 0 0.2 0.2 {}
C {nfet.sym} 3840 0 0 0 {name=NN40 model=nmos_slvt nfin=4}
C {lab_pin.sym} 3860 -30 0 1 {name=l305 lab=amp_mirror}
C {lab_pin.sym} 3820 0 0 0 {name=l306 lab=out}
C {lab_pin.sym} 3860 30 0 1 {name=l307 lab=amp_tail}
C {lab_pin.sym} 3860 0 0 1 {name=l308 lab=vss}
T {nfin=4: replica input pair, slvt for the 0.25 V input} 3900 155 0 0 0.2 0.2 {}
C {nfet.sym} 3840 200 0 0 {name=NN41 model=nmos_slvt nfin=4}
C {lab_pin.sym} 3860 170 0 1 {name=l309 lab=dummy}
C {lab_pin.sym} 3820 200 0 0 {name=l310 lab=dummy}
C {lab_pin.sym} 3860 230 0 1 {name=l311 lab=amp_tail}
C {lab_pin.sym} 3860 200 0 1 {name=l312 lab=vss}
T {nfin=4: mirror load} 3900 355 0 0 0.2 0.2 {}
C {pfet.sym} 3840 400 0 0 {name=NP37 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3860 370 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 3820 400 0 0 {name=l314 lab=amp_mirror}
C {lab_pin.sym} 3860 430 0 1 {name=l315 lab=amp_mirror}
C {lab_pin.sym} 3860 400 0 1 {name=l316 lab=vdd}
T {nfin=4: mirror load} 3900 555 0 0 0.2 0.2 {}
C {pfet.sym} 3840 600 0 0 {name=NP38 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3860 570 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 3820 600 0 0 {name=l318 lab=amp_mirror}
C {lab_pin.sym} 3860 630 0 1 {name=l319 lab=dummy}
C {lab_pin.sym} 3860 600 0 1 {name=l320 lab=vdd}
T {nfin=8: tail, about 20 uA from the sink bias} 3900 755 0 0 0.2 0.2 {}
C {nfet.sym} 3840 800 0 0 {name=NN42 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3860 770 0 1 {name=l321 lab=amp_tail}
C {lab_pin.sym} 3820 800 0 0 {name=l322 lab=nbias}
C {lab_pin.sym} 3860 830 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 3860 800 0 1 {name=l324 lab=vss}
T {100f: holds dummy through a phase-error pulse} 3870 955 0 0 0.2 0.2 {}
C {capacitor.sym} 3840 1000 0 0 {name=C3 value=100f}
C {lab_pin.sym} 3840 970 0 1 {name=l325 lab=dummy}
C {lab_pin.sym} 3840 1030 0 1 {name=l326 lab=vss}
