v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* bang_bang_detector.sch  Sense-amplifier bang-bang detector with SR latch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -560 -120 0 0 0.4 0.4 {}
T {Input buffers} -1260 80 0 0 0.4 0.4 {}
T {Each buffer inverts, so inn drives the plus side of the pair.} -1260 120 0 0 0.2 0.2 {}
T {Sampling window} -1260 480 0 0 0.4 0.4 {}
T {Isolating inverters} 860 -240 0 0 0.4 0.4 {}
T {NOR SR latch} 1580 -320 0 0 0.4 0.4 {}
T {nfin=8: twice the pair, opens the aperture quickly} 60 535 0 0 0.15 0.15 {}
T {nfin=4: input pair, kept small for kickback, offset is per device} -140 375 0 0 0.15 0.15 {}
T {nfin=4: matches NN2} 260 375 0 0 0.15 0.15 {}
T {nfin=4: latch nmos, regeneration tau about 2 ps} -140 215 0 0 0.15 0.15 {}
T {nfin=4: matches NN4} 260 215 0 0 0.15 0.15 {}
T {nfin=4: latch pmos, equal to the nmos} -140 55 0 0 0.15 0.15 {}
T {nfin=4: matches NP1} 260 55 0 0 0.15 0.15 {}
T {nfin=2: output reset, well within the 2 ns low phase} -440 55 0 0 0.15 0.15 {}
T {nfin=2: matches NP3} 560 55 0 0 0.15 0.15 {}
T {nfin=2: stack reset, removes memory of the last decision} -440 215 0 0 0.15 0.15 {}
T {nfin=2: matches NP5} 560 215 0 0 0.15 0.15 {}
T {nfin=4: grounds the stack after the aperture. Without it a late input crossing turns one side of the pair off and the latch resolves in 400 ps or more.} -440 375 0 0 0.15 0.15 {}
T {nfin=4: matches NN12} 560 375 0 0 0.15 0.15 {}
T {nfin=2: input buffer, its delay cancels the aperture delay} -840 235 0 0 0.15 0.15 {}
T {nfin=2: keeps the kickback off fb} -840 395 0 0 0.15 0.15 {}
T {nfin=2: matches NP13} -1140 235 0 0 0.15 0.15 {}
T {nfin=2: matches NN14} -1140 395 0 0 0.15 0.15 {}
T {nfin=2: sampling window, first stage} -840 635 0 0 0.15 0.15 {}
T {nfin=2: sampling window, first stage} -840 795 0 0 0.15 0.15 {}
T {nfin=2: second stage, drives NN12 and NN13} -1140 635 0 0 0.15 0.15 {}
T {nfin=2: second stage} -1140 795 0 0 0.15 0.15 {}
T {nfin=2: load on the latch that does not depend on the held state} 960 -65 0 0 0.15 0.15 {}
T {nfin=2: light load on the latch node} 960 95 0 0 0.15 0.15 {}
T {nfin=2: matches NP7} 1360 -65 0 0 0.15 0.15 {}
T {nfin=2: matches NN6} 1360 95 0 0 0.15 0.15 {}
T {nfin=4: two-high stack drives the logic inverter} 1760 -145 0 0 0.15 0.15 {}
T {nfin=4: series with NP9} 1760 15 0 0 0.15 0.15 {}
T {nfin=2: single device pull-down} 1660 175 0 0 0.15 0.15 {}
T {nfin=2: hold path} 1860 175 0 0 0.15 0.15 {}
T {nfin=4: matches NP9} 2260 -145 0 0 0.15 0.15 {}
T {nfin=4: matches NP10} 2260 15 0 0 0.15 0.15 {}
T {nfin=2: matches NN8} 2160 175 0 0 0.15 0.15 {}
T {nfin=2: matches NN9} 2360 175 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=NN1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 470 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 500 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 530 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l4 lab=clk}
C {nfet.sym} -200 340 0 0 {name=NN2 model=nmos_lvt nfin=4}
C {lab_pin.sym} -180 310 0 1 {name=l5 lab=stack_plus}
C {lab_pin.sym} -180 340 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -180 370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -220 340 0 0 {name=l8 lab=sample_plus}
C {nfet.sym} 200 340 0 0 {name=NN3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 310 0 1 {name=l9 lab=stack_minus}
C {lab_pin.sym} 220 340 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 220 370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 180 340 0 0 {name=l12 lab=sample_minus}
C {nfet.sym} -200 180 0 0 {name=NN4 model=nmos_lvt nfin=4}
C {lab_pin.sym} -180 150 0 1 {name=l13 lab=out_minus}
C {lab_pin.sym} -180 180 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -180 210 0 1 {name=l15 lab=stack_plus}
C {lab_pin.sym} -220 180 0 0 {name=l16 lab=out_plus}
C {nfet.sym} 200 180 0 0 {name=NN5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 150 0 1 {name=l17 lab=out_plus}
C {lab_pin.sym} 220 180 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 220 210 0 1 {name=l19 lab=stack_minus}
C {lab_pin.sym} 180 180 0 0 {name=l20 lab=out_minus}
C {pfet.sym} -200 20 0 0 {name=NP1 model=pmos_lvt nfin=4}
C {lab_pin.sym} -180 -10 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -180 20 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -180 50 0 1 {name=l23 lab=out_minus}
C {lab_pin.sym} -220 20 0 0 {name=l24 lab=out_plus}
C {pfet.sym} 200 20 0 0 {name=NP2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 -10 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 20 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 50 0 1 {name=l27 lab=out_plus}
C {lab_pin.sym} 180 20 0 0 {name=l28 lab=out_minus}
C {pfet.sym} -500 20 0 0 {name=NP3 model=pmos_lvt nfin=2}
C {lab_pin.sym} -480 -10 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -480 20 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -480 50 0 1 {name=l31 lab=out_minus}
C {lab_pin.sym} -520 20 0 0 {name=l32 lab=clk}
C {pfet.sym} 500 20 0 0 {name=NP4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 -10 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 520 20 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 520 50 0 1 {name=l35 lab=out_plus}
C {lab_pin.sym} 480 20 0 0 {name=l36 lab=clk}
C {pfet.sym} -500 180 0 0 {name=NP5 model=pmos_lvt nfin=2}
C {lab_pin.sym} -480 150 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -480 180 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -480 210 0 1 {name=l39 lab=stack_plus}
C {lab_pin.sym} -520 180 0 0 {name=l40 lab=clk}
C {pfet.sym} 500 180 0 0 {name=NP6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 150 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 520 180 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 520 210 0 1 {name=l43 lab=stack_minus}
C {lab_pin.sym} 480 180 0 0 {name=l44 lab=clk}
C {nfet.sym} -500 340 0 0 {name=NN12 model=nmos_lvt nfin=4}
C {lab_pin.sym} -480 310 0 1 {name=l45 lab=stack_plus}
C {lab_pin.sym} -480 340 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -480 370 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -520 340 0 0 {name=l48 lab=clk_late}
C {nfet.sym} 500 340 0 0 {name=NN13 model=nmos_lvt nfin=4}
C {lab_pin.sym} 520 310 0 1 {name=l49 lab=stack_minus}
C {lab_pin.sym} 520 340 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 520 370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 480 340 0 0 {name=l52 lab=clk_late}
C {pfet.sym} -900 200 0 0 {name=NP13 model=pmos_lvt nfin=2}
C {lab_pin.sym} -880 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -880 200 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -880 230 0 1 {name=l55 lab=sample_minus}
C {lab_pin.sym} -920 200 0 0 {name=l56 lab=inp}
C {nfet.sym} -900 360 0 0 {name=NN14 model=nmos_lvt nfin=2}
C {lab_pin.sym} -880 330 0 1 {name=l57 lab=sample_minus}
C {lab_pin.sym} -880 360 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -880 390 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -920 360 0 0 {name=l60 lab=inp}
C {pfet.sym} -1200 200 0 0 {name=NP14 model=pmos_lvt nfin=2}
C {lab_pin.sym} -1180 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -1180 200 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -1180 230 0 1 {name=l63 lab=sample_plus}
C {lab_pin.sym} -1220 200 0 0 {name=l64 lab=inn}
C {nfet.sym} -1200 360 0 0 {name=NN15 model=nmos_lvt nfin=2}
C {lab_pin.sym} -1180 330 0 1 {name=l65 lab=sample_plus}
C {lab_pin.sym} -1180 360 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -1180 390 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -1220 360 0 0 {name=l68 lab=inn}
C {pfet.sym} -900 600 0 0 {name=NP15 model=pmos_lvt nfin=2}
C {lab_pin.sym} -880 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -880 600 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -880 630 0 1 {name=l71 lab=clk_delay}
C {lab_pin.sym} -920 600 0 0 {name=l72 lab=clk}
C {nfet.sym} -900 760 0 0 {name=NN16 model=nmos_lvt nfin=2}
C {lab_pin.sym} -880 730 0 1 {name=l73 lab=clk_delay}
C {lab_pin.sym} -880 760 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -880 790 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -920 760 0 0 {name=l76 lab=clk}
C {pfet.sym} -1200 600 0 0 {name=NP16 model=pmos_lvt nfin=2}
C {lab_pin.sym} -1180 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -1180 600 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} -1180 630 0 1 {name=l79 lab=clk_late}
C {lab_pin.sym} -1220 600 0 0 {name=l80 lab=clk_delay}
C {nfet.sym} -1200 760 0 0 {name=NN17 model=nmos_lvt nfin=2}
C {lab_pin.sym} -1180 730 0 1 {name=l81 lab=clk_late}
C {lab_pin.sym} -1180 760 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -1180 790 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -1220 760 0 0 {name=l84 lab=clk_delay}
C {pfet.sym} 900 -100 0 0 {name=NP7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 920 -130 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 920 -70 0 1 {name=l87 lab=set}
C {lab_pin.sym} 880 -100 0 0 {name=l88 lab=out_minus}
C {nfet.sym} 900 60 0 0 {name=NN6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 30 0 1 {name=l89 lab=set}
C {lab_pin.sym} 920 60 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 880 60 0 0 {name=l92 lab=out_minus}
C {pfet.sym} 1300 -100 0 0 {name=NP8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1320 -130 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1320 -70 0 1 {name=l95 lab=reset}
C {lab_pin.sym} 1280 -100 0 0 {name=l96 lab=out_plus}
C {nfet.sym} 1300 60 0 0 {name=NN7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 30 0 1 {name=l97 lab=reset}
C {lab_pin.sym} 1320 60 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1320 90 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1280 60 0 0 {name=l100 lab=out_plus}
C {pfet.sym} 1700 -180 0 0 {name=NP9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1720 -210 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1720 -180 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1720 -150 0 1 {name=l103 lab=stack_early}
C {lab_pin.sym} 1680 -180 0 0 {name=l104 lab=reset}
C {pfet.sym} 1700 -20 0 0 {name=NP10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1720 -50 0 1 {name=l105 lab=stack_early}
C {lab_pin.sym} 1720 -20 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1720 10 0 1 {name=l107 lab=early}
C {lab_pin.sym} 1680 -20 0 0 {name=l108 lab=earlyb}
C {nfet.sym} 1600 140 0 0 {name=NN8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 110 0 1 {name=l109 lab=early}
C {lab_pin.sym} 1620 140 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1620 170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1580 140 0 0 {name=l112 lab=reset}
C {nfet.sym} 1800 140 0 0 {name=NN9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1820 110 0 1 {name=l113 lab=early}
C {lab_pin.sym} 1820 140 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1820 170 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1780 140 0 0 {name=l116 lab=earlyb}
C {pfet.sym} 2200 -180 0 0 {name=NP11 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 -210 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2220 -180 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2220 -150 0 1 {name=l119 lab=stack_earlyb}
C {lab_pin.sym} 2180 -180 0 0 {name=l120 lab=set}
C {pfet.sym} 2200 -20 0 0 {name=NP12 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 -50 0 1 {name=l121 lab=stack_earlyb}
C {lab_pin.sym} 2220 -20 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2220 10 0 1 {name=l123 lab=earlyb}
C {lab_pin.sym} 2180 -20 0 0 {name=l124 lab=early}
C {nfet.sym} 2100 140 0 0 {name=NN10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2120 110 0 1 {name=l125 lab=earlyb}
C {lab_pin.sym} 2120 140 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2120 170 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2080 140 0 0 {name=l128 lab=set}
C {nfet.sym} 2300 140 0 0 {name=NN11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2320 110 0 1 {name=l129 lab=earlyb}
C {lab_pin.sym} 2320 140 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2320 170 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2280 140 0 0 {name=l132 lab=early}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -700 -310 0 0 {name=p4 lab=inp}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=inn}
C {opin.sym} -700 -250 0 0 {name=p6 lab=early}
C {opin.sym} -700 -220 0 0 {name=p7 lab=earlyb}
