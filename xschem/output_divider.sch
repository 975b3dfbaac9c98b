v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* output_divider.sch  Ring clock divided by 1, 2, 4 or 8
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=clkb}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=sel0}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=sel1}
C {opin.sym} -400 -420 0 0 {name=p7 lab=out}
T {div2 toggle flip-flop} -40 -200 0 0 0.3 0.3 {}
T {nfin=2: settles within the 50 ps half period at 10 GHz (ff)} 60 -45 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=NND2_1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=div2_master}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=div2_slave}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nfin=2: settles within the 50 ps half period at 10 GHz (ff)} 60 75 0 0 0.2 0.2 {}
C {pfet.sym} 0 120 0 0 {name=NPD2_1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=div2_master}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=div2_slave}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
T {nfin=2: settles within the 50 ps half period at 10 GHz (ff)} 60 275 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=NPD2_2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=div2_master}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=div2_master_out}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {nfin=2: settles within the 50 ps half period at 10 GHz (ff)} 60 395 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=NND2_2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 410 0 1 {name=l13 lab=div2_master_out}
C {lab_pin.sym} -20 440 0 0 {name=l14 lab=div2_master}
C {lab_pin.sym} 20 470 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l16 lab=vss}
T {nfin=1: keeper, minimum} 60 595 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=NPD2_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=div2_master_out}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=div2_master_hold}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {nfin=1: keeper, minimum} 60 715 0 0 0.2 0.2 {}
C {nfet.sym} 0 760 0 0 {name=NND2_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 730 0 1 {name=l21 lab=div2_master_hold}
C {lab_pin.sym} -20 760 0 0 {name=l22 lab=div2_master_out}
C {lab_pin.sym} 20 790 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l24 lab=vss}
T {nfin=1: keeper, minimum} 60 915 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=NND2_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=div2_master}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=div2_master_hold}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vss}
T {nfin=1: keeper, minimum} 60 1035 0 0 0.2 0.2 {}
C {pfet.sym} 0 1080 0 0 {name=NPD2_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1050 0 1 {name=l29 lab=div2_master}
C {lab_pin.sym} -20 1080 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 20 1110 0 1 {name=l31 lab=div2_master_hold}
C {lab_pin.sym} 20 1080 0 1 {name=l32 lab=vdd}
T {nfin=2: settles within the 50 ps half period at 10 GHz (ff)} 460 -45 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=NND2_5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=div2_slave}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=div2_master_out}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=vss}
T {nfin=2: settles within the 50 ps half period at 10 GHz (ff)} 460 75 0 0 0.2 0.2 {}
C {pfet.sym} 400 120 0 0 {name=NPD2_5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 90 0 1 {name=l37 lab=div2_slave}
C {lab_pin.sym} 380 120 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 420 150 0 1 {name=l39 lab=div2_master_out}
C {lab_pin.sym} 420 120 0 1 {name=l40 lab=vdd}
T {nfin=2: drives the next stage clock, window gate and mux} 460 275 0 0 0.2 0.2 {}
C {pfet.sym} 400 320 0 0 {name=NPD2_6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 380 320 0 0 {name=l42 lab=div2_slave}
C {lab_pin.sym} 420 350 0 1 {name=l43 lab=div2}
C {lab_pin.sym} 420 320 0 1 {name=l44 lab=vdd}
T {nfin=2: drives the next stage clock, window gate and mux} 460 395 0 0 0.2 0.2 {}
C {nfet.sym} 400 440 0 0 {name=NND2_6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 410 0 1 {name=l45 lab=div2}
C {lab_pin.sym} 380 440 0 0 {name=l46 lab=div2_slave}
C {lab_pin.sym} 420 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 440 0 1 {name=l48 lab=vss}
T {nfin=2: drives the next stage clock, window gate and mux} 460 595 0 0 0.2 0.2 {}
C {pfet.sym} 400 640 0 0 {name=NPD2_7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 610 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 380 640 0 0 {name=l50 lab=div2}
C {lab_pin.sym} 420 670 0 1 {name=l51 lab=div2_bar}
C {lab_pin.sym} 420 640 0 1 {name=l52 lab=vdd}
T {nfin=2: drives the next stage clock, window gate and mux} 460 715 0 0 0.2 0.2 {}
C {nfet.sym} 400 760 0 0 {name=NND2_7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 730 0 1 {name=l53 lab=div2_bar}
C {lab_pin.sym} 380 760 0 0 {name=l54 lab=div2}
C {lab_pin.sym} 420 790 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 760 0 1 {name=l56 lab=vss}
T {nfin=1: keeper, minimum} 460 915 0 0 0.2 0.2 {}
C {nfet.sym} 400 960 0 0 {name=NND2_8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 930 0 1 {name=l57 lab=div2_slave}
C {lab_pin.sym} 380 960 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 420 990 0 1 {name=l59 lab=div2_bar}
C {lab_pin.sym} 420 960 0 1 {name=l60 lab=vss}
T {nfin=1: keeper, minimum} 460 1035 0 0 0.2 0.2 {}
C {pfet.sym} 400 1080 0 0 {name=NPD2_8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 1050 0 1 {name=l61 lab=div2_slave}
C {lab_pin.sym} 380 1080 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 420 1110 0 1 {name=l63 lab=div2_bar}
C {lab_pin.sym} 420 1080 0 1 {name=l64 lab=vdd}
T {div4 toggle flip-flop} 760 -200 0 0 0.3 0.3 {}
T {nfin=1: minimum, clocked at half the ring rate or less} 860 -45 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=NND4_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 -30 0 1 {name=l65 lab=div4_master}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=div2_bar}
C {lab_pin.sym} 820 30 0 1 {name=l67 lab=div4_slave}
C {lab_pin.sym} 820 0 0 1 {name=l68 lab=vss}
T {nfin=1: minimum, clocked at half the ring rate or less} 860 75 0 0 0.2 0.2 {}
C {pfet.sym} 800 120 0 0 {name=NPD4_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 90 0 1 {name=l69 lab=div4_master}
C {lab_pin.sym} 780 120 0 0 {name=l70 lab=div2}
C {lab_pin.sym} 820 150 0 1 {name=l71 lab=div4_slave}
C {lab_pin.sym} 820 120 0 1 {name=l72 lab=vdd}
T {nfin=1: minimum, clocked at half the ring rate or less} 860 275 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=NPD4_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 290 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l74 lab=div4_master}
C {lab_pin.sym} 820 350 0 1 {name=l75 lab=div4_master_out}
C {lab_pin.sym} 820 320 0 1 {name=l76 lab=vdd}
T {nfin=1: minimum, clocked at half the ring rate or less} 860 395 0 0 0.2 0.2 {}
C {nfet.sym} 800 440 0 0 {name=NND4_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 410 0 1 {name=l77 lab=div4_master_out}
C {lab_pin.sym} 780 440 0 0 {name=l78 lab=div4_master}
C {lab_pin.sym} 820 470 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 440 0 1 {name=l80 lab=vss}
T {nfin=1: keeper, minimum} 860 595 0 0 0.2 0.2 {}
C {pfet.sym} 800 640 0 0 {name=NPD4_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 610 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 780 640 0 0 {name=l82 lab=div4_master_out}
C {lab_pin.sym} 820 670 0 1 {name=l83 lab=div4_master_hold}
C {lab_pin.sym} 820 640 0 1 {name=l84 lab=vdd}
T {nfin=1: keeper, minimum} 860 715 0 0 0.2 0.2 {}
C {nfet.sym} 800 760 0 0 {name=NND4_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 730 0 1 {name=l85 lab=div4_master_hold}
C {lab_pin.sym} 780 760 0 0 {name=l86 lab=div4_master_out}
C {lab_pin.sym} 820 790 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 760 0 1 {name=l88 lab=vss}
T {nfin=1: keeper, minimum} 860 915 0 0 0.2 0.2 {}
C {nfet.sym} 800 960 0 0 {name=NND4_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 930 0 1 {name=l89 lab=div4_master}
C {lab_pin.sym} 780 960 0 0 {name=l90 lab=div2}
C {lab_pin.sym} 820 990 0 1 {name=l91 lab=div4_master_hold}
C {lab_pin.sym} 820 960 0 1 {name=l92 lab=vss}
T {nfin=1: keeper, minimum} 860 1035 0 0 0.2 0.2 {}
C {pfet.sym} 800 1080 0 0 {name=NPD4_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 1050 0 1 {name=l93 lab=div4_master}
C {lab_pin.sym} 780 1080 0 0 {name=l94 lab=div2_bar}
C {lab_pin.sym} 820 1110 0 1 {name=l95 lab=div4_master_hold}
C {lab_pin.sym} 820 1080 0 1 {name=l96 lab=vdd}
T {nfin=1: minimum, clocked at half the ring rate or less} 1260 -45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=NND4_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l97 lab=div4_slave}
C {lab_pin.sym} 1180 0 0 0 {name=l98 lab=div2}
C {lab_pin.sym} 1220 30 0 1 {name=l99 lab=div4_master_out}
C {lab_pin.sym} 1220 0 0 1 {name=l100 lab=vss}
T {nfin=1: minimum, clocked at half the ring rate or less} 1260 75 0 0 0.2 0.2 {}
C {pfet.sym} 1200 120 0 0 {name=NPD4_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 90 0 1 {name=l101 lab=div4_slave}
C {lab_pin.sym} 1180 120 0 0 {name=l102 lab=div2_bar}
C {lab_pin.sym} 1220 150 0 1 {name=l103 lab=div4_master_out}
C {lab_pin.sym} 1220 120 0 1 {name=l104 lab=vdd}
T {nfin=1: minimum, light clock load of the next stage} 1260 275 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=NPD4_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 290 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1180 320 0 0 {name=l106 lab=div4_slave}
C {lab_pin.sym} 1220 350 0 1 {name=l107 lab=div4}
C {lab_pin.sym} 1220 320 0 1 {name=l108 lab=vdd}
T {nfin=1: minimum, light clock load of the next stage} 1260 395 0 0 0.2 0.2 {}
C {nfet.sym} 1200 440 0 0 {name=NND4_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 410 0 1 {name=l109 lab=div4}
C {lab_pin.sym} 1180 440 0 0 {name=l110 lab=div4_slave}
C {lab_pin.sym} 1220 470 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 440 0 1 {name=l112 lab=vss}
T {nfin=1: minimum, light clock load of the next stage} 1260 595 0 0 0.2 0.2 {}
C {pfet.sym} 1200 640 0 0 {name=NPD4_7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 610 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 640 0 0 {name=l114 lab=div4}
C {lab_pin.sym} 1220 670 0 1 {name=l115 lab=div4_bar}
C {lab_pin.sym} 1220 640 0 1 {name=l116 lab=vdd}
T {nfin=1: minimum, light clock load of the next stage} 1260 715 0 0 0.2 0.2 {}
C {nfet.sym} 1200 760 0 0 {name=NND4_7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 730 0 1 {name=l117 lab=div4_bar}
C {lab_pin.sym} 1180 760 0 0 {name=l118 lab=div4}
C {lab_pin.sym} 1220 790 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 760 0 1 {name=l120 lab=vss}
T {nfin=1: keeper, minimum} 1260 915 0 0 0.2 0.2 {}
C {nfet.sym} 1200 960 0 0 {name=NND4_8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 930 0 1 {name=l121 lab=div4_slave}
C {lab_pin.sym} 1180 960 0 0 {name=l122 lab=div2_bar}
C {lab_pin.sym} 1220 990 0 1 {name=l123 lab=div4_bar}
C {lab_pin.sym} 1220 960 0 1 {name=l124 lab=vss}
T {nfin=1: keeper, minimum} 1260 1035 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1080 0 0 {name=NPD4_8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 1050 0 1 {name=l125 lab=div4_slave}
C {lab_pin.sym} 1180 1080 0 0 {name=l126 lab=div2}
C {lab_pin.sym} 1220 1110 0 1 {name=l127 lab=div4_bar}
C {lab_pin.sym} 1220 1080 0 1 {name=l128 lab=vdd}
T {div8 toggle flip-flop} 1560 -200 0 0 0.3 0.3 {}
T {nfin=1: minimum, clocked at half the ring rate or less} 1660 -45 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=NND8_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l129 lab=div8_master}
C {lab_pin.sym} 1580 0 0 0 {name=l130 lab=div4_bar}
C {lab_pin.sym} 1620 30 0 1 {name=l131 lab=div8_slave}
C {lab_pin.sym} 1620 0 0 1 {name=l132 lab=vss}
T {nfin=1: minimum, clocked at half the ring rate or less} 1660 75 0 0 0.2 0.2 {}
C {pfet.sym} 1600 120 0 0 {name=NPD8_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 90 0 1 {name=l133 lab=div8_master}
C {lab_pin.sym} 1580 120 0 0 {name=l134 lab=div4}
C {lab_pin.sym} 1620 150 0 1 {name=l135 lab=div8_slave}
C {lab_pin.sym} 1620 120 0 1 {name=l136 lab=vdd}
T {nfin=1: minimum, clocked at half the ring rate or less} 1660 275 0 0 0.2 0.2 {}
C {pfet.sym} 1600 320 0 0 {name=NPD8_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 290 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 320 0 0 {name=l138 lab=div8_master}
C {lab_pin.sym} 1620 350 0 1 {name=l139 lab=div8_master_out}
C {lab_pin.sym} 1620 320 0 1 {name=l140 lab=vdd}
T {nfin=1: minimum, clocked at half the ring rate or less} 1660 395 0 0 0.2 0.2 {}
C {nfet.sym} 1600 440 0 0 {name=NND8_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 410 0 1 {name=l141 lab=div8_master_out}
C {lab_pin.sym} 1580 440 0 0 {name=l142 lab=div8_master}
C {lab_pin.sym} 1620 470 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1620 440 0 1 {name=l144 lab=vss}
T {nfin=1: keeper, minimum} 1660 595 0 0 0.2 0.2 {}
C {pfet.sym} 1600 640 0 0 {name=NPD8_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 610 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1580 640 0 0 {name=l146 lab=div8_master_out}
C {lab_pin.sym} 1620 670 0 1 {name=l147 lab=div8_master_hold}
C {lab_pin.sym} 1620 640 0 1 {name=l148 lab=vdd}
T {nfin=1: keeper, minimum} 1660 715 0 0 0.2 0.2 {}
C {nfet.sym} 1600 760 0 0 {name=NND8_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 730 0 1 {name=l149 lab=div8_master_hold}
C {lab_pin.sym} 1580 760 0 0 {name=l150 lab=div8_master_out}
C {lab_pin.sym} 1620 790 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1620 760 0 1 {name=l152 lab=vss}
T {nfin=1: keeper, minimum} 1660 915 0 0 0.2 0.2 {}
C {nfet.sym} 1600 960 0 0 {name=NND8_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 930 0 1 {name=l153 lab=div8_master}
C {lab_pin.sym} 1580 960 0 0 {name=l154 lab=div4}
C {lab_pin.sym} 1620 990 0 1 {name=l155 lab=div8_master_hold}
C {lab_pin.sym} 1620 960 0 1 {name=l156 lab=vss}
T {nfin=1: keeper, minimum} 1660 1035 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1080 0 0 {name=NPD8_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 1050 0 1 {name=l157 lab=div8_master}
C {lab_pin.sym} 1580 1080 0 0 {name=l158 lab=div4_bar}
C {lab_pin.sym} 1620 1110 0 1 {name=l159 lab=div8_master_hold}
C {lab_pin.sym} 1620 1080 0 1 {name=l160 lab=vdd}
T {nfin=1: minimum, clocked at half the ring rate or less} 2060 -45 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=NND8_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l161 lab=div8_slave}
C {lab_pin.sym} 1980 0 0 0 {name=l162 lab=div4}
C {lab_pin.sym} 2020 30 0 1 {name=l163 lab=div8_master_out}
C {lab_pin.sym} 2020 0 0 1 {name=l164 lab=vss}
T {nfin=1: minimum, clocked at half the ring rate or less} 2060 75 0 0 0.2 0.2 {}
C {pfet.sym} 2000 120 0 0 {name=NPD8_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 90 0 1 {name=l165 lab=div8_slave}
C {lab_pin.sym} 1980 120 0 0 {name=l166 lab=div4_bar}
C {lab_pin.sym} 2020 150 0 1 {name=l167 lab=div8_master_out}
C {lab_pin.sym} 2020 120 0 1 {name=l168 lab=vdd}
T {nfin=1: minimum, light clock load of the next stage} 2060 275 0 0 0.2 0.2 {}
C {pfet.sym} 2000 320 0 0 {name=NPD8_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 290 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l170 lab=div8_slave}
C {lab_pin.sym} 2020 350 0 1 {name=l171 lab=div8}
C {lab_pin.sym} 2020 320 0 1 {name=l172 lab=vdd}
T {nfin=1: minimum, light clock load of the next stage} 2060 395 0 0 0.2 0.2 {}
C {nfet.sym} 2000 440 0 0 {name=NND8_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 410 0 1 {name=l173 lab=div8}
C {lab_pin.sym} 1980 440 0 0 {name=l174 lab=div8_slave}
C {lab_pin.sym} 2020 470 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2020 440 0 1 {name=l176 lab=vss}
T {nfin=1: minimum, light clock load of the next stage} 2060 595 0 0 0.2 0.2 {}
C {pfet.sym} 2000 640 0 0 {name=NPD8_7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 610 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1980 640 0 0 {name=l178 lab=div8}
C {lab_pin.sym} 2020 670 0 1 {name=l179 lab=div8_bar}
C {lab_pin.sym} 2020 640 0 1 {name=l180 lab=vdd}
T {nfin=1: minimum, light clock load of the next stage} 2060 715 0 0 0.2 0.2 {}
C {nfet.sym} 2000 760 0 0 {name=NND8_7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 730 0 1 {name=l181 lab=div8_bar}
C {lab_pin.sym} 1980 760 0 0 {name=l182 lab=div8}
C {lab_pin.sym} 2020 790 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2020 760 0 1 {name=l184 lab=vss}
T {nfin=1: keeper, minimum} 2060 915 0 0 0.2 0.2 {}
C {nfet.sym} 2000 960 0 0 {name=NND8_8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 930 0 1 {name=l185 lab=div8_slave}
C {lab_pin.sym} 1980 960 0 0 {name=l186 lab=div4_bar}
C {lab_pin.sym} 2020 990 0 1 {name=l187 lab=div8_bar}
C {lab_pin.sym} 2020 960 0 1 {name=l188 lab=vss}
T {nfin=1: keeper, minimum} 2060 1035 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1080 0 0 {name=NPD8_8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 1050 0 1 {name=l189 lab=div8_slave}
C {lab_pin.sym} 1980 1080 0 0 {name=l190 lab=div4}
C {lab_pin.sym} 2020 1110 0 1 {name=l191 lab=div8_bar}
C {lab_pin.sym} 2020 1080 0 1 {name=l192 lab=vdd}
T {select window} 2360 -200 0 0 0.3 0.3 {}
T {Open while clk and every divided clock are low. The count runs down, so the ripple never passes through all low.} 2360 -170 0 0 0.2 0.2 {}
T {nfin=1: minimum, parallel pull-up} 2460 -45 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=NPW1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l194 lab=clkb}
C {lab_pin.sym} 2420 30 0 1 {name=l195 lab=window_bar}
C {lab_pin.sym} 2420 0 0 1 {name=l196 lab=vdd}
T {nfin=2: four in series, clkb on top because it arrives last} 2860 -45 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=NNW1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 -30 0 1 {name=l197 lab=window_bar}
C {lab_pin.sym} 2780 0 0 0 {name=l198 lab=clkb}
C {lab_pin.sym} 2820 30 0 1 {name=l199 lab=window_stack1}
C {lab_pin.sym} 2820 0 0 1 {name=l200 lab=vss}
T {nfin=1: minimum, parallel pull-up} 2460 275 0 0 0.2 0.2 {}
C {pfet.sym} 2400 320 0 0 {name=NPW2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 290 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2380 320 0 0 {name=l202 lab=div2_bar}
C {lab_pin.sym} 2420 350 0 1 {name=l203 lab=window_bar}
C {lab_pin.sym} 2420 320 0 1 {name=l204 lab=vdd}
T {nfin=2: four in series, clkb on top because it arrives last} 2860 275 0 0 0.2 0.2 {}
C {nfet.sym} 2800 320 0 0 {name=NNW2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 290 0 1 {name=l205 lab=window_stack1}
C {lab_pin.sym} 2780 320 0 0 {name=l206 lab=div2_bar}
C {lab_pin.sym} 2820 350 0 1 {name=l207 lab=window_stack2}
C {lab_pin.sym} 2820 320 0 1 {name=l208 lab=vss}
T {nfin=1: minimum, parallel pull-up} 2460 595 0 0 0.2 0.2 {}
C {pfet.sym} 2400 640 0 0 {name=NPW3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 610 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2380 640 0 0 {name=l210 lab=div4_bar}
C {lab_pin.sym} 2420 670 0 1 {name=l211 lab=window_bar}
C {lab_pin.sym} 2420 640 0 1 {name=l212 lab=vdd}
T {nfin=2: four in series, clkb on top because it arrives last} 2860 595 0 0 0.2 0.2 {}
C {nfet.sym} 2800 640 0 0 {name=NNW3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 610 0 1 {name=l213 lab=window_stack2}
C {lab_pin.sym} 2780 640 0 0 {name=l214 lab=div4_bar}
C {lab_pin.sym} 2820 670 0 1 {name=l215 lab=window_stack3}
C {lab_pin.sym} 2820 640 0 1 {name=l216 lab=vss}
T {nfin=1: minimum, parallel pull-up} 2460 915 0 0 0.2 0.2 {}
C {pfet.sym} 2400 960 0 0 {name=NPW4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2420 930 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2380 960 0 0 {name=l218 lab=div8_bar}
C {lab_pin.sym} 2420 990 0 1 {name=l219 lab=window_bar}
C {lab_pin.sym} 2420 960 0 1 {name=l220 lab=vdd}
T {nfin=2: four in series, clkb on top because it arrives last} 2860 915 0 0 0.2 0.2 {}
C {nfet.sym} 2800 960 0 0 {name=NNW4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2820 930 0 1 {name=l221 lab=window_stack3}
C {lab_pin.sym} 2780 960 0 0 {name=l222 lab=div8_bar}
C {lab_pin.sym} 2820 990 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2820 960 0 1 {name=l224 lab=vss}
T {nfin=1: minimum, clocks two flip-flops} 3260 -45 0 0 0.2 0.2 {}
C {pfet.sym} 3200 0 0 0 {name=NPW5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3220 -30 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l226 lab=window_bar}
C {lab_pin.sym} 3220 30 0 1 {name=l227 lab=window}
C {lab_pin.sym} 3220 0 0 1 {name=l228 lab=vdd}
T {nfin=1: minimum, clocks two flip-flops} 3260 75 0 0 0.2 0.2 {}
C {nfet.sym} 3200 120 0 0 {name=NNW5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3220 90 0 1 {name=l229 lab=window}
C {lab_pin.sym} 3180 120 0 0 {name=l230 lab=window_bar}
C {lab_pin.sym} 3220 150 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 3220 120 0 1 {name=l232 lab=vss}
T {sel0 retiming flip-flop} 3560 -200 0 0 0.3 0.3 {}
T {The sample node floats only while the window is open, at most half a ring period.} 3560 -170 0 0 0.2 0.2 {}
T {nfin=1: minimum, static select} 3660 -45 0 0 0.2 0.2 {}
C {nfet.sym} 3600 0 0 0 {name=NNS0_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3620 -30 0 1 {name=l233 lab=sel0_sample}
C {lab_pin.sym} 3580 0 0 0 {name=l234 lab=window_bar}
C {lab_pin.sym} 3620 30 0 1 {name=l235 lab=sel0}
C {lab_pin.sym} 3620 0 0 1 {name=l236 lab=vss}
T {nfin=1: minimum, static select} 3660 75 0 0 0.2 0.2 {}
C {pfet.sym} 3600 120 0 0 {name=NPS0_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3620 90 0 1 {name=l237 lab=sel0_sample}
C {lab_pin.sym} 3580 120 0 0 {name=l238 lab=window}
C {lab_pin.sym} 3620 150 0 1 {name=l239 lab=sel0}
C {lab_pin.sym} 3620 120 0 1 {name=l240 lab=vdd}
T {nfin=1: minimum} 3660 275 0 0 0.2 0.2 {}
C {pfet.sym} 3600 320 0 0 {name=NPS0_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3620 290 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3580 320 0 0 {name=l242 lab=sel0_sample}
C {lab_pin.sym} 3620 350 0 1 {name=l243 lab=sel0_sample_bar}
C {lab_pin.sym} 3620 320 0 1 {name=l244 lab=vdd}
T {nfin=1: minimum} 3660 395 0 0 0.2 0.2 {}
C {nfet.sym} 3600 440 0 0 {name=NNS0_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3620 410 0 1 {name=l245 lab=sel0_sample_bar}
C {lab_pin.sym} 3580 440 0 0 {name=l246 lab=sel0_sample}
C {lab_pin.sym} 3620 470 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 3620 440 0 1 {name=l248 lab=vss}
T {nfin=1: minimum} 3660 595 0 0 0.2 0.2 {}
C {nfet.sym} 3600 640 0 0 {name=NNS0_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 3620 610 0 1 {name=l249 lab=sel0_slave}
C {lab_pin.sym} 3580 640 0 0 {name=l250 lab=window}
C {lab_pin.sym} 3620 670 0 1 {name=l251 lab=sel0_sample_bar}
C {lab_pin.sym} 3620 640 0 1 {name=l252 lab=vss}
T {nfin=1: minimum} 3660 715 0 0 0.2 0.2 {}
C {pfet.sym} 3600 760 0 0 {name=NPS0_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3620 730 0 1 {name=l253 lab=sel0_slave}
C {lab_pin.sym} 3580 760 0 0 {name=l254 lab=window_bar}
C {lab_pin.sym} 3620 790 0 1 {name=l255 lab=sel0_sample_bar}
C {lab_pin.sym} 3620 760 0 1 {name=l256 lab=vdd}
T {nfin=1: minimum, drives three mux gates} 4060 -45 0 0 0.2 0.2 {}
C {pfet.sym} 4000 0 0 0 {name=NPS0_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4020 -30 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l258 lab=sel0_slave}
C {lab_pin.sym} 4020 30 0 1 {name=l259 lab=select0}
C {lab_pin.sym} 4020 0 0 1 {name=l260 lab=vdd}
T {nfin=1: minimum, drives three mux gates} 4060 75 0 0 0.2 0.2 {}
C {nfet.sym} 4000 120 0 0 {name=NNS0_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4020 90 0 1 {name=l261 lab=select0}
C {lab_pin.sym} 3980 120 0 0 {name=l262 lab=sel0_slave}
C {lab_pin.sym} 4020 150 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 4020 120 0 1 {name=l264 lab=vss}
T {nfin=1: minimum, drives three mux gates} 4060 275 0 0 0.2 0.2 {}
C {pfet.sym} 4000 320 0 0 {name=NPS0_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4020 290 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 3980 320 0 0 {name=l266 lab=select0}
C {lab_pin.sym} 4020 350 0 1 {name=l267 lab=select0_bar}
C {lab_pin.sym} 4020 320 0 1 {name=l268 lab=vdd}
T {nfin=1: minimum, drives three mux gates} 4060 395 0 0 0.2 0.2 {}
C {nfet.sym} 4000 440 0 0 {name=NNS0_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4020 410 0 1 {name=l269 lab=select0_bar}
C {lab_pin.sym} 3980 440 0 0 {name=l270 lab=select0}
C {lab_pin.sym} 4020 470 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 4020 440 0 1 {name=l272 lab=vss}
T {nfin=1: keeper, minimum} 4060 595 0 0 0.2 0.2 {}
C {nfet.sym} 4000 640 0 0 {name=NNS0_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4020 610 0 1 {name=l273 lab=sel0_slave}
C {lab_pin.sym} 3980 640 0 0 {name=l274 lab=window_bar}
C {lab_pin.sym} 4020 670 0 1 {name=l275 lab=select0_bar}
C {lab_pin.sym} 4020 640 0 1 {name=l276 lab=vss}
T {nfin=1: keeper, minimum} 4060 715 0 0 0.2 0.2 {}
C {pfet.sym} 4000 760 0 0 {name=NPS0_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4020 730 0 1 {name=l277 lab=sel0_slave}
C {lab_pin.sym} 3980 760 0 0 {name=l278 lab=window}
C {lab_pin.sym} 4020 790 0 1 {name=l279 lab=select0_bar}
C {lab_pin.sym} 4020 760 0 1 {name=l280 lab=vdd}
T {sel1 retiming flip-flop} 4360 -200 0 0 0.3 0.3 {}
T {The sample node floats only while the window is open, at most half a ring period.} 4360 -170 0 0 0.2 0.2 {}
T {nfin=1: minimum, static select} 4460 -45 0 0 0.2 0.2 {}
C {nfet.sym} 4400 0 0 0 {name=NNS1_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4420 -30 0 1 {name=l281 lab=sel1_sample}
C {lab_pin.sym} 4380 0 0 0 {name=l282 lab=window_bar}
C {lab_pin.sym} 4420 30 0 1 {name=l283 lab=sel1}
C {lab_pin.sym} 4420 0 0 1 {name=l284 lab=vss}
T {nfin=1: minimum, static select} 4460 75 0 0 0.2 0.2 {}
C {pfet.sym} 4400 120 0 0 {name=NPS1_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4420 90 0 1 {name=l285 lab=sel1_sample}
C {lab_pin.sym} 4380 120 0 0 {name=l286 lab=window}
C {lab_pin.sym} 4420 150 0 1 {name=l287 lab=sel1}
C {lab_pin.sym} 4420 120 0 1 {name=l288 lab=vdd}
T {nfin=1: minimum} 4460 275 0 0 0.2 0.2 {}
C {pfet.sym} 4400 320 0 0 {name=NPS1_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4420 290 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 4380 320 0 0 {name=l290 lab=sel1_sample}
C {lab_pin.sym} 4420 350 0 1 {name=l291 lab=sel1_sample_bar}
C {lab_pin.sym} 4420 320 0 1 {name=l292 lab=vdd}
T {nfin=1: minimum} 4460 395 0 0 0.2 0.2 {}
C {nfet.sym} 4400 440 0 0 {name=NNS1_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4420 410 0 1 {name=l293 lab=sel1_sample_bar}
C {lab_pin.sym} 4380 440 0 0 {name=l294 lab=sel1_sample}
C {lab_pin.sym} 4420 470 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 4420 440 0 1 {name=l296 lab=vss}
T {nfin=1: minimum} 4460 595 0 0 0.2 0.2 {}
C {nfet.sym} 4400 640 0 0 {name=NNS1_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4420 610 0 1 {name=l297 lab=sel1_slave}
C {lab_pin.sym} 4380 640 0 0 {name=l298 lab=window}
C {lab_pin.sym} 4420 670 0 1 {name=l299 lab=sel1_sample_bar}
C {lab_pin.sym} 4420 640 0 1 {name=l300 lab=vss}
T {nfin=1: minimum} 4460 715 0 0 0.2 0.2 {}
C {pfet.sym} 4400 760 0 0 {name=NPS1_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4420 730 0 1 {name=l301 lab=sel1_slave}
C {lab_pin.sym} 4380 760 0 0 {name=l302 lab=window_bar}
C {lab_pin.sym} 4420 790 0 1 {name=l303 lab=sel1_sample_bar}
C {lab_pin.sym} 4420 760 0 1 {name=l304 lab=vdd}
T {nfin=1: minimum, drives three mux gates} 4860 -45 0 0 0.2 0.2 {}
C {pfet.sym} 4800 0 0 0 {name=NPS1_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4820 -30 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l306 lab=sel1_slave}
C {lab_pin.sym} 4820 30 0 1 {name=l307 lab=select1}
C {lab_pin.sym} 4820 0 0 1 {name=l308 lab=vdd}
T {nfin=1: minimum, drives three mux gates} 4860 75 0 0 0.2 0.2 {}
C {nfet.sym} 4800 120 0 0 {name=NNS1_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4820 90 0 1 {name=l309 lab=select1}
C {lab_pin.sym} 4780 120 0 0 {name=l310 lab=sel1_slave}
C {lab_pin.sym} 4820 150 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 4820 120 0 1 {name=l312 lab=vss}
T {nfin=1: minimum, drives three mux gates} 4860 275 0 0 0.2 0.2 {}
C {pfet.sym} 4800 320 0 0 {name=NPS1_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4820 290 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 4780 320 0 0 {name=l314 lab=select1}
C {lab_pin.sym} 4820 350 0 1 {name=l315 lab=select1_bar}
C {lab_pin.sym} 4820 320 0 1 {name=l316 lab=vdd}
T {nfin=1: minimum, drives three mux gates} 4860 395 0 0 0.2 0.2 {}
C {nfet.sym} 4800 440 0 0 {name=NNS1_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4820 410 0 1 {name=l317 lab=select1_bar}
C {lab_pin.sym} 4780 440 0 0 {name=l318 lab=select1}
C {lab_pin.sym} 4820 470 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 4820 440 0 1 {name=l320 lab=vss}
T {nfin=1: keeper, minimum} 4860 595 0 0 0.2 0.2 {}
C {nfet.sym} 4800 640 0 0 {name=NNS1_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 4820 610 0 1 {name=l321 lab=sel1_slave}
C {lab_pin.sym} 4780 640 0 0 {name=l322 lab=window_bar}
C {lab_pin.sym} 4820 670 0 1 {name=l323 lab=select1_bar}
C {lab_pin.sym} 4820 640 0 1 {name=l324 lab=vss}
T {nfin=1: keeper, minimum} 4860 715 0 0 0.2 0.2 {}
C {pfet.sym} 4800 760 0 0 {name=NPS1_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4820 730 0 1 {name=l325 lab=sel1_slave}
C {lab_pin.sym} 4780 760 0 0 {name=l326 lab=window}
C {lab_pin.sym} 4820 790 0 1 {name=l327 lab=select1_bar}
C {lab_pin.sym} 4820 760 0 1 {name=l328 lab=vdd}
T {output multiplexer} 5160 -200 0 0 0.3 0.3 {}
T {Selects change only inside the window, so both inputs of every gate are low when it switches.} 5160 -170 0 0 0.2 0.2 {}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5260 -45 0 0 0.2 0.2 {}
C {nfet.sym} 5200 0 0 0 {name=NNM1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 5220 -30 0 1 {name=l329 lab=mux_low}
C {lab_pin.sym} 5180 0 0 0 {name=l330 lab=select0_bar}
C {lab_pin.sym} 5220 30 0 1 {name=l331 lab=clk}
C {lab_pin.sym} 5220 0 0 1 {name=l332 lab=vss}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5260 75 0 0 0.2 0.2 {}
C {pfet.sym} 5200 120 0 0 {name=NPM1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 5220 90 0 1 {name=l333 lab=mux_low}
C {lab_pin.sym} 5180 120 0 0 {name=l334 lab=select0}
C {lab_pin.sym} 5220 150 0 1 {name=l335 lab=clk}
C {lab_pin.sym} 5220 120 0 1 {name=l336 lab=vdd}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5260 275 0 0 0.2 0.2 {}
C {nfet.sym} 5200 320 0 0 {name=NNM2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 5220 290 0 1 {name=l337 lab=mux_low}
C {lab_pin.sym} 5180 320 0 0 {name=l338 lab=select0}
C {lab_pin.sym} 5220 350 0 1 {name=l339 lab=div2}
C {lab_pin.sym} 5220 320 0 1 {name=l340 lab=vss}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5260 395 0 0 0.2 0.2 {}
C {pfet.sym} 5200 440 0 0 {name=NPM2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 5220 410 0 1 {name=l341 lab=mux_low}
C {lab_pin.sym} 5180 440 0 0 {name=l342 lab=select0_bar}
C {lab_pin.sym} 5220 470 0 1 {name=l343 lab=div2}
C {lab_pin.sym} 5220 440 0 1 {name=l344 lab=vdd}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5260 595 0 0 0.2 0.2 {}
C {nfet.sym} 5200 640 0 0 {name=NNM3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 5220 610 0 1 {name=l345 lab=mux_high}
C {lab_pin.sym} 5180 640 0 0 {name=l346 lab=select0_bar}
C {lab_pin.sym} 5220 670 0 1 {name=l347 lab=div4}
C {lab_pin.sym} 5220 640 0 1 {name=l348 lab=vss}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5260 715 0 0 0.2 0.2 {}
C {pfet.sym} 5200 760 0 0 {name=NPM3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 5220 730 0 1 {name=l349 lab=mux_high}
C {lab_pin.sym} 5180 760 0 0 {name=l350 lab=select0}
C {lab_pin.sym} 5220 790 0 1 {name=l351 lab=div4}
C {lab_pin.sym} 5220 760 0 1 {name=l352 lab=vdd}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5260 915 0 0 0.2 0.2 {}
C {nfet.sym} 5200 960 0 0 {name=NNM4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 5220 930 0 1 {name=l353 lab=mux_high}
C {lab_pin.sym} 5180 960 0 0 {name=l354 lab=select0}
C {lab_pin.sym} 5220 990 0 1 {name=l355 lab=div8}
C {lab_pin.sym} 5220 960 0 1 {name=l356 lab=vss}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5260 1035 0 0 0.2 0.2 {}
C {pfet.sym} 5200 1080 0 0 {name=NPM4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 5220 1050 0 1 {name=l357 lab=mux_high}
C {lab_pin.sym} 5180 1080 0 0 {name=l358 lab=select0_bar}
C {lab_pin.sym} 5220 1110 0 1 {name=l359 lab=div8}
C {lab_pin.sym} 5220 1080 0 1 {name=l360 lab=vdd}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5660 -45 0 0 0.2 0.2 {}
C {nfet.sym} 5600 0 0 0 {name=NNM5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 5620 -30 0 1 {name=l361 lab=out}
C {lab_pin.sym} 5580 0 0 0 {name=l362 lab=select1_bar}
C {lab_pin.sym} 5620 30 0 1 {name=l363 lab=mux_low}
C {lab_pin.sym} 5620 0 0 1 {name=l364 lab=vss}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5660 75 0 0 0.2 0.2 {}
C {pfet.sym} 5600 120 0 0 {name=NPM5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 5620 90 0 1 {name=l365 lab=out}
C {lab_pin.sym} 5580 120 0 0 {name=l366 lab=select1}
C {lab_pin.sym} 5620 150 0 1 {name=l367 lab=mux_low}
C {lab_pin.sym} 5620 120 0 1 {name=l368 lab=vdd}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5660 275 0 0 0.2 0.2 {}
C {nfet.sym} 5600 320 0 0 {name=NNM6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 5620 290 0 1 {name=l369 lab=out}
C {lab_pin.sym} 5580 320 0 0 {name=l370 lab=select1}
C {lab_pin.sym} 5620 350 0 1 {name=l371 lab=mux_high}
C {lab_pin.sym} 5620 320 0 1 {name=l372 lab=vss}
T {nfin=2: same gates on every path, keeps the /1 edges symmetric} 5660 395 0 0 0.2 0.2 {}
C {pfet.sym} 5600 440 0 0 {name=NPM6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 5620 410 0 1 {name=l373 lab=out}
C {lab_pin.sym} 5580 440 0 0 {name=l374 lab=select1_bar}
C {lab_pin.sym} 5620 470 0 1 {name=l375 lab=mux_high}
C {lab_pin.sym} 5620 440 0 1 {name=l376 lab=vdd}
