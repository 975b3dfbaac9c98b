v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* divider_output_stage.sch  Retimed half-period toggle and fb, fbb drivers
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=clkb}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=end_of_cycle}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=end_of_cycle_b}
C {opin.sym} -300 -20 0 0 {name=p7 lab=fb}
C {opin.sym} -300 10 0 0 {name=p8 lab=fbb}
T {Toggle latch, toggle next = toggle XOR end_of_cycle} -40 -90 0 0 0.4 0.4 {}
T {nfin=2: XOR stack} -20 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=toggle_sample}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=same_series}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=toggle}
T {nfin=2: XOR stack} 440 50 0 0 0.2 0.2 {}
C {nfet.sym} 460 0 0 0 {name=NN2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=same_series}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=end_of_cycle}
T {nfin=2: XOR stack} 900 50 0 0 0.2 0.2 {}
C {nfet.sym} 920 0 0 0 {name=NN3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 940 -30 0 1 {name=l9 lab=toggle_sample}
C {lab_pin.sym} 940 30 0 1 {name=l10 lab=inverse_series}
C {lab_pin.sym} 940 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l12 lab=toggle_b}
T {nfin=2: XOR stack} 1360 50 0 0 0.2 0.2 {}
C {nfet.sym} 1380 0 0 0 {name=NN4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1400 -30 0 1 {name=l13 lab=inverse_series}
C {lab_pin.sym} 1400 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1400 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1360 0 0 0 {name=l16 lab=end_of_cycle_b}
T {nfin=2: XOR pull-up, three deep with the clocked pfet} 1820 50 0 0 0.2 0.2 {}
C {pfet.sym} 1840 0 0 0 {name=NP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1860 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1860 30 0 1 {name=l18 lab=xor_pullup}
C {lab_pin.sym} 1860 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=toggle}
T {nfin=2: XOR pull-up, three deep with the clocked pfet} -20 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=NP2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=xor_pullup}
C {lab_pin.sym} 20 260 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=end_of_cycle}
T {nfin=2: XOR pull-up, three deep with the clocked pfet} 440 310 0 0 0.2 0.2 {}
C {pfet.sym} 460 260 0 0 {name=NP3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 480 230 0 1 {name=l25 lab=xor_pullup}
C {lab_pin.sym} 480 290 0 1 {name=l26 lab=xor_gate}
C {lab_pin.sym} 480 260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l28 lab=toggle_b}
T {nfin=2: XOR pull-up, three deep with the clocked pfet} 900 310 0 0 0.2 0.2 {}
C {pfet.sym} 920 260 0 0 {name=NP4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 940 230 0 1 {name=l29 lab=xor_pullup}
C {lab_pin.sym} 940 290 0 1 {name=l30 lab=xor_gate}
C {lab_pin.sym} 940 260 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 900 260 0 0 {name=l32 lab=end_of_cycle_b}
T {nfin=2: clocked end of the pull-up} 1360 310 0 0 0.2 0.2 {}
C {pfet.sym} 1380 260 0 0 {name=NP5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1400 230 0 1 {name=l33 lab=xor_gate}
C {lab_pin.sym} 1400 290 0 1 {name=l34 lab=toggle_sample}
C {lab_pin.sym} 1400 260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1360 260 0 0 {name=l36 lab=clk}
T {Evaluate and output, clocked by clk} -40 430 0 0 0.4 0.4 {}
T {nfin=2: precharge, half a period is ample} -20 570 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=NP6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l38 lab=toggle_eval}
C {lab_pin.sym} 20 520 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l40 lab=clk}
T {nfin=3: evaluate stack, beats the keeper} 440 570 0 0 0.2 0.2 {}
C {nfet.sym} 460 520 0 0 {name=NN5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 480 490 0 1 {name=l41 lab=toggle_eval}
C {lab_pin.sym} 480 550 0 1 {name=l42 lab=toggle_eval_foot}
C {lab_pin.sym} 480 520 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l44 lab=toggle_sample}
T {nfin=3: evaluate stack, beats the keeper} 900 570 0 0 0.2 0.2 {}
C {nfet.sym} 920 520 0 0 {name=NN6 model=nmos_lvt nfin=3}
C {lab_pin.sym} 940 490 0 1 {name=l45 lab=toggle_eval_foot}
C {lab_pin.sym} 940 550 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 940 520 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 900 520 0 0 {name=l48 lab=clk}
T {nfin=1: rvt keeper, holds toggle_eval while toggle is low, evaluate stack overpowers it} 1360 570 0 0 0.2 0.2 {}
C {pfet.sym} 1380 520 0 0 {name=NP7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1400 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1400 550 0 1 {name=l50 lab=toggle_eval}
C {lab_pin.sym} 1400 520 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1360 520 0 0 {name=l52 lab=toggle}
T {nfin=2: output stage} 1820 570 0 0 0.2 0.2 {}
C {pfet.sym} 1840 520 0 0 {name=NP8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1860 490 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1860 550 0 1 {name=l54 lab=toggle}
C {lab_pin.sym} 1860 520 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=l56 lab=toggle_eval}
T {nfin=2: output stage} -20 830 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=NN7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=toggle}
C {lab_pin.sym} 20 810 0 1 {name=l58 lab=toggle_foot}
C {lab_pin.sym} 20 780 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l60 lab=clk}
T {nfin=2: output stage} 440 830 0 0 0.2 0.2 {}
C {nfet.sym} 460 780 0 0 {name=NN8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 750 0 1 {name=l61 lab=toggle_foot}
C {lab_pin.sym} 480 810 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 480 780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l64 lab=toggle_eval}
T {fb and fbb drivers} -40 950 0 0 0.4 0.4 {}
T {nfin=2: XOR input and first fb inverter} -20 1090 0 0 0.2 0.2 {}
C {pfet.sym} 0 1040 0 0 {name=NP9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1070 0 1 {name=l66 lab=toggle_b}
C {lab_pin.sym} 20 1040 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l68 lab=toggle}
T {nfin=2: XOR input and first fb inverter} 440 1090 0 0 0.2 0.2 {}
C {nfet.sym} 460 1040 0 0 {name=NN9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 1010 0 1 {name=l69 lab=toggle_b}
C {lab_pin.sym} 480 1070 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 480 1040 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 440 1040 0 0 {name=l72 lab=toggle}
T {nfin=3: PFD, detector input and wire} 900 1090 0 0 0.2 0.2 {}
C {pfet.sym} 920 1040 0 0 {name=NP10 model=pmos_lvt nfin=3}
C {lab_pin.sym} 940 1010 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 940 1070 0 1 {name=l74 lab=fb}
C {lab_pin.sym} 940 1040 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 900 1040 0 0 {name=l76 lab=toggle_b}
T {nfin=3: PFD, detector input and wire} 1360 1090 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1040 0 0 {name=NN10 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1400 1010 0 1 {name=l77 lab=fb}
C {lab_pin.sym} 1400 1070 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1400 1040 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1360 1040 0 0 {name=l80 lab=toggle_b}
T {nfin=1: always on, delay matches the first fb inverter} 1820 1090 0 0 0.2 0.2 {}
C {nfet.sym} 1840 1040 0 0 {name=NN11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1860 1010 0 1 {name=l81 lab=toggle}
C {lab_pin.sym} 1860 1070 0 1 {name=l82 lab=toggle_delayed}
C {lab_pin.sym} 1860 1040 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1820 1040 0 0 {name=l84 lab=vdd}
T {nfin=1: always on, delay matches the first fb inverter} -20 1350 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=NP11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l85 lab=toggle_delayed}
C {lab_pin.sym} 20 1330 0 1 {name=l86 lab=toggle}
C {lab_pin.sym} 20 1300 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l88 lab=vss}
T {nfin=3: detector input and wire, same as fb} 440 1350 0 0 0.2 0.2 {}
C {pfet.sym} 460 1300 0 0 {name=NP12 model=pmos_lvt nfin=3}
C {lab_pin.sym} 480 1270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 480 1330 0 1 {name=l90 lab=fbb}
C {lab_pin.sym} 480 1300 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 440 1300 0 0 {name=l92 lab=toggle_delayed}
T {nfin=3: detector input and wire, same as fb} 900 1350 0 0 0.2 0.2 {}
C {nfet.sym} 920 1300 0 0 {name=NN12 model=nmos_lvt nfin=3}
C {lab_pin.sym} 940 1270 0 1 {name=l93 lab=fbb}
C {lab_pin.sym} 940 1330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 940 1300 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 900 1300 0 0 {name=l96 lab=toggle_delayed}
T {clkb load} -40 1470 0 0 0.4 0.4 {}
T {nfin=13: gate load on clkb, equal to the pfet fins on clk} -20 1610 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=NP13 model=pmos_lvt nfin=13}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l100 lab=clkb}
T {nfin=16: gate load on clkb, equal to the nfet fins on clk} 440 1610 0 0 0.2 0.2 {}
C {nfet.sym} 460 1560 0 0 {name=NN13 model=nmos_lvt nfin=16}
C {lab_pin.sym} 480 1530 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 480 1590 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 480 1560 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1560 0 0 {name=l104 lab=clkb}
