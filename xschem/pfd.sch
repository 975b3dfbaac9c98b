v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* pfd.sch  Tristate phase-frequency detector
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -280 0 0 {name=p5 lab=up}
C {opin.sym} -400 -250 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -220 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -190 0 0 {name=p8 lab=dnb}
T {up flip-flop} -40 -160 0 0 0.3 0.3 {}
T {nfin=3: precharge stack, arms within the low phase} 60 -45 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NPU1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=arm_up_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=3: precharge stack, arms within the low phase} 60 155 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=NPU2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=arm_up_mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=arm_up}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {nfin=3: clears the arm node inside the reset pulse} 60 355 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=NNU1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=arm_up}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {nfin=4: restores the output low within the reset pulse} 60 555 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=NPU3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=arm_up}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=qupb}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
T {nfin=3: edge pull-down, sets the output fast} 60 755 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=NNU2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=qupb}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=up_set}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {nfin=3: edge pull-down, sets the output fast} 60 955 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=NNU3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=up_set}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=arm_up}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {nfin=1: weak keeper, loses to the set and reset paths} 60 1155 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=NPU4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=up_latch}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=qupb}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdd}
T {nfin=1: weak keeper, loses to the set and reset paths} 60 1355 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=NNU4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=qupb}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=up_latch}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vss}
T {nfin=4: drives the reset gate, keeper and output stage} 60 1555 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=NPU5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=qupb}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=up_latch}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=vdd}
T {nfin=4: drives the reset gate, keeper and output stage} 60 1755 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=NNU5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=up_latch}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=qupb}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=vss}
T {nfin=6: drives 31 switch fins of the pump} 60 1955 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=NPU6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=up_latch}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=upb}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=vdd}
T {nfin=6: drives 31 switch fins of the pump} 60 2155 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=NNU6 model=nmos_lvt nfin=6}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=upb}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=up_latch}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=vss}
T {nfin=3: always-on pass gate, matches one inverter delay} 380 -45 0 0 0.2 0.2 {}
C {nfet.sym} 320 0 0 0 {name=NNU7 model=nmos_lvt nfin=3}
C {lab_pin.sym} 340 -30 0 1 {name=l49 lab=qupb}
C {lab_pin.sym} 300 0 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 340 30 0 1 {name=l51 lab=up_pass}
C {lab_pin.sym} 340 0 0 1 {name=l52 lab=vss}
T {nfin=3: always-on pass gate, matches one inverter delay} 380 155 0 0 0.2 0.2 {}
C {pfet.sym} 320 200 0 0 {name=NPU7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 340 170 0 1 {name=l53 lab=up_pass}
C {lab_pin.sym} 300 200 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 340 230 0 1 {name=l55 lab=qupb}
C {lab_pin.sym} 340 200 0 1 {name=l56 lab=vdd}
T {nfin=6: drives 31 switch fins of the pump} 380 355 0 0 0.2 0.2 {}
C {pfet.sym} 320 400 0 0 {name=NPU8 model=pmos_lvt nfin=6}
C {lab_pin.sym} 340 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l58 lab=up_pass}
C {lab_pin.sym} 340 430 0 1 {name=l59 lab=up}
C {lab_pin.sym} 340 400 0 1 {name=l60 lab=vdd}
T {nfin=6: drives 31 switch fins of the pump} 380 555 0 0 0.2 0.2 {}
C {nfet.sym} 320 600 0 0 {name=NNU8 model=nmos_lvt nfin=6}
C {lab_pin.sym} 340 570 0 1 {name=l61 lab=up}
C {lab_pin.sym} 300 600 0 0 {name=l62 lab=up_pass}
C {lab_pin.sym} 340 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 340 600 0 1 {name=l64 lab=vss}
T {dn flip-flop} 600 -160 0 0 0.3 0.3 {}
T {nfin=3: precharge stack, arms within the low phase} 700 -45 0 0 0.2 0.2 {}
C {pfet.sym} 640 0 0 0 {name=NPD1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 660 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 660 30 0 1 {name=l67 lab=arm_dn_mid}
C {lab_pin.sym} 660 0 0 1 {name=l68 lab=vdd}
T {nfin=3: precharge stack, arms within the low phase} 700 155 0 0 0.2 0.2 {}
C {pfet.sym} 640 200 0 0 {name=NPD2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 660 170 0 1 {name=l69 lab=arm_dn_mid}
C {lab_pin.sym} 620 200 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 660 230 0 1 {name=l71 lab=arm_dn}
C {lab_pin.sym} 660 200 0 1 {name=l72 lab=vdd}
T {nfin=3: clears the arm node inside the reset pulse} 700 355 0 0 0.2 0.2 {}
C {nfet.sym} 640 400 0 0 {name=NND1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 660 370 0 1 {name=l73 lab=arm_dn}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 660 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l76 lab=vss}
T {nfin=4: restores the output low within the reset pulse} 700 555 0 0 0.2 0.2 {}
C {pfet.sym} 640 600 0 0 {name=NPD3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 660 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l78 lab=arm_dn}
C {lab_pin.sym} 660 630 0 1 {name=l79 lab=qdnb}
C {lab_pin.sym} 660 600 0 1 {name=l80 lab=vdd}
T {nfin=3: edge pull-down, sets the output fast} 700 755 0 0 0.2 0.2 {}
C {nfet.sym} 640 800 0 0 {name=NND2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 660 770 0 1 {name=l81 lab=qdnb}
C {lab_pin.sym} 620 800 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 660 830 0 1 {name=l83 lab=dn_set}
C {lab_pin.sym} 660 800 0 1 {name=l84 lab=vss}
T {nfin=3: edge pull-down, sets the output fast} 700 955 0 0 0.2 0.2 {}
C {nfet.sym} 640 1000 0 0 {name=NND3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 660 970 0 1 {name=l85 lab=dn_set}
C {lab_pin.sym} 620 1000 0 0 {name=l86 lab=arm_dn}
C {lab_pin.sym} 660 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 660 1000 0 1 {name=l88 lab=vss}
T {nfin=1: weak keeper, loses to the set and reset paths} 700 1155 0 0 0.2 0.2 {}
C {pfet.sym} 640 1200 0 0 {name=NPD4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l90 lab=dn_latch}
C {lab_pin.sym} 660 1230 0 1 {name=l91 lab=qdnb}
C {lab_pin.sym} 660 1200 0 1 {name=l92 lab=vdd}
T {nfin=1: weak keeper, loses to the set and reset paths} 700 1355 0 0 0.2 0.2 {}
C {nfet.sym} 640 1400 0 0 {name=NND4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 1370 0 1 {name=l93 lab=qdnb}
C {lab_pin.sym} 620 1400 0 0 {name=l94 lab=dn_latch}
C {lab_pin.sym} 660 1430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 660 1400 0 1 {name=l96 lab=vss}
T {nfin=4: drives the reset gate, keeper and output stage} 700 1555 0 0 0.2 0.2 {}
C {pfet.sym} 640 1600 0 0 {name=NPD5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 660 1570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 620 1600 0 0 {name=l98 lab=qdnb}
C {lab_pin.sym} 660 1630 0 1 {name=l99 lab=dn_latch}
C {lab_pin.sym} 660 1600 0 1 {name=l100 lab=vdd}
T {nfin=4: drives the reset gate, keeper and output stage} 700 1755 0 0 0.2 0.2 {}
C {nfet.sym} 640 1800 0 0 {name=NND5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 660 1770 0 1 {name=l101 lab=dn_latch}
C {lab_pin.sym} 620 1800 0 0 {name=l102 lab=qdnb}
C {lab_pin.sym} 660 1830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 660 1800 0 1 {name=l104 lab=vss}
T {nfin=6: drives 31 switch fins of the pump} 700 1955 0 0 0.2 0.2 {}
C {pfet.sym} 640 2000 0 0 {name=NPD6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 660 1970 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 620 2000 0 0 {name=l106 lab=dn_latch}
C {lab_pin.sym} 660 2030 0 1 {name=l107 lab=dnb}
C {lab_pin.sym} 660 2000 0 1 {name=l108 lab=vdd}
T {nfin=6: drives 31 switch fins of the pump} 700 2155 0 0 0.2 0.2 {}
C {nfet.sym} 640 2200 0 0 {name=NND6 model=nmos_lvt nfin=6}
C {lab_pin.sym} 660 2170 0 1 {name=l109 lab=dnb}
C {lab_pin.sym} 620 2200 0 0 {name=l110 lab=dn_latch}
C {lab_pin.sym} 660 2230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 660 2200 0 1 {name=l112 lab=vss}
T {nfin=3: always-on pass gate, matches one inverter delay} 1020 -45 0 0 0.2 0.2 {}
C {nfet.sym} 960 0 0 0 {name=NND7 model=nmos_lvt nfin=3}
C {lab_pin.sym} 980 -30 0 1 {name=l113 lab=qdnb}
C {lab_pin.sym} 940 0 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 980 30 0 1 {name=l115 lab=dn_pass}
C {lab_pin.sym} 980 0 0 1 {name=l116 lab=vss}
T {nfin=3: always-on pass gate, matches one inverter delay} 1020 155 0 0 0.2 0.2 {}
C {pfet.sym} 960 200 0 0 {name=NPD7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 980 170 0 1 {name=l117 lab=dn_pass}
C {lab_pin.sym} 940 200 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 980 230 0 1 {name=l119 lab=qdnb}
C {lab_pin.sym} 980 200 0 1 {name=l120 lab=vdd}
T {nfin=6: drives 31 switch fins of the pump} 1020 355 0 0 0.2 0.2 {}
C {pfet.sym} 960 400 0 0 {name=NPD8 model=pmos_lvt nfin=6}
C {lab_pin.sym} 980 370 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 940 400 0 0 {name=l122 lab=dn_pass}
C {lab_pin.sym} 980 430 0 1 {name=l123 lab=dn}
C {lab_pin.sym} 980 400 0 1 {name=l124 lab=vdd}
T {nfin=6: drives 31 switch fins of the pump} 1020 555 0 0 0.2 0.2 {}
C {nfet.sym} 960 600 0 0 {name=NND8 model=nmos_lvt nfin=6}
C {lab_pin.sym} 980 570 0 1 {name=l125 lab=dn}
C {lab_pin.sym} 940 600 0 0 {name=l126 lab=dn_pass}
C {lab_pin.sym} 980 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l128 lab=vss}
T {reset gate} 1240 -160 0 0 0.3 0.3 {}
T {nfin=4: reset NAND, sets most of the reset delay} 1340 -45 0 0 0.2 0.2 {}
C {pfet.sym} 1280 0 0 0 {name=NPR1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1300 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l130 lab=up_latch}
C {lab_pin.sym} 1300 30 0 1 {name=l131 lab=rstb}
C {lab_pin.sym} 1300 0 0 1 {name=l132 lab=vdd}
T {nfin=4: reset NAND, sets most of the reset delay} 1340 155 0 0 0.2 0.2 {}
C {pfet.sym} 1280 200 0 0 {name=NPR2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1300 170 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l134 lab=dn_latch}
C {lab_pin.sym} 1300 230 0 1 {name=l135 lab=rstb}
C {lab_pin.sym} 1300 200 0 1 {name=l136 lab=vdd}
T {nfin=4: reset NAND, sets most of the reset delay} 1340 355 0 0 0.2 0.2 {}
C {nfet.sym} 1280 400 0 0 {name=NNR1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1300 370 0 1 {name=l137 lab=rstb}
C {lab_pin.sym} 1260 400 0 0 {name=l138 lab=up_latch}
C {lab_pin.sym} 1300 430 0 1 {name=l139 lab=rst_stack}
C {lab_pin.sym} 1300 400 0 1 {name=l140 lab=vss}
T {nfin=4: reset NAND, sets most of the reset delay} 1340 555 0 0 0.2 0.2 {}
C {nfet.sym} 1280 600 0 0 {name=NNR2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1300 570 0 1 {name=l141 lab=rst_stack}
C {lab_pin.sym} 1260 600 0 0 {name=l142 lab=dn_latch}
C {lab_pin.sym} 1300 630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l144 lab=vss}
T {nfin=6: drives the four reset gates} 1340 755 0 0 0.2 0.2 {}
C {pfet.sym} 1280 800 0 0 {name=NPR3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1300 770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l146 lab=rstb}
C {lab_pin.sym} 1300 830 0 1 {name=l147 lab=rst}
C {lab_pin.sym} 1300 800 0 1 {name=l148 lab=vdd}
T {nfin=6: drives the four reset gates} 1340 955 0 0 0.2 0.2 {}
C {nfet.sym} 1280 1000 0 0 {name=NNR3 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1300 970 0 1 {name=l149 lab=rst}
C {lab_pin.sym} 1260 1000 0 0 {name=l150 lab=rstb}
C {lab_pin.sym} 1300 1030 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1300 1000 0 1 {name=l152 lab=vss}
