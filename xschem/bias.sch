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
T {nfin=16: 0.6 uA per fin keeps |Vgs| low for NN2's drain at ss} 1470 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=NP1 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1420 -30 0 1 {name=l5 lab=source_n}
C {lab_pin.sym} 1420 30 0 1 {name=l6 lab=vn}
C {lab_pin.sym} 1380 0 0 0 {name=l7 lab=vp}
C {lab_pin.sym} 1420 0 0 1 {name=l8 lab=vdd}
T {nfin=16: matches NP1} 2170 -20 0 0 0.2 0.2 {}
C {pfet.sym} 2100 0 0 0 {name=NP2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 2120 -30 0 1 {name=l9 lab=source_p}
C {lab_pin.sym} 2120 30 0 1 {name=l10 lab=vp}
C {lab_pin.sym} 2080 0 0 0 {name=l11 lab=vp}
C {lab_pin.sym} 2120 0 0 1 {name=l12 lab=vdd}
T {nfin=8: 1.25 uA per fin, moderate inversion} 70 240 0 0 0.2 0.2 {}
C {nfet.sym} 0 260 0 0 {name=NN1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=vn}
C {lab_pin.sym} 20 290 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=vn}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vss}
T {nfin=192 slvt: Vt step and density ratio put 160 mV on R1; more fins load the consumers' diodes and slow their start} 770 240 0 0 0.2 0.2 {}
C {nfet.sym} 700 260 0 0 {name=NN2 model=nmos_slvt nfin=192}
C {lab_pin.sym} 720 230 0 1 {name=l17 lab=vp}
C {lab_pin.sym} 720 290 0 1 {name=l18 lab=degenerate}
C {lab_pin.sym} 680 260 0 0 {name=l19 lab=vn}
C {lab_pin.sym} 720 260 0 1 {name=l20 lab=vss}
T {15.8k: 10 uA at tt, 160 mV, follows res_factor} 1470 240 0 0 0.2 0.2 {}
C {resistor.sym} 1400 260 0 0 {name=R1 value=15.8k}
C {lab_pin.sym} 1400 230 0 1 {name=l21 lab=degenerate}
C {lab_pin.sym} 1400 290 0 1 {name=l22 lab=vss}
T {Start-up} -500 500 0 0 0.4 0.4 {}
T {nfin=1 sram: weak pull-up, gated by vn so it fades once the core runs} 70 500 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=NP3 model=pmos_sram nfin=1}
C {lab_pin.sym} 20 490 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=startup_stack}
C {lab_pin.sym} -20 520 0 0 {name=l25 lab=vn}
C {lab_pin.sym} 20 520 0 1 {name=l26 lab=vdd}
T {nfin=1 sram: stacked with NP3, about 1 uA static} 770 500 0 0 0.2 0.2 {}
C {pfet.sym} 700 520 0 0 {name=NP4 model=pmos_sram nfin=1}
C {lab_pin.sym} 720 490 0 1 {name=l27 lab=startup_stack}
C {lab_pin.sym} 720 550 0 1 {name=l28 lab=kick}
C {lab_pin.sym} 680 520 0 0 {name=l29 lab=vn}
C {lab_pin.sym} 720 520 0 1 {name=l30 lab=vdd}
T {nfin=4 slvt: holds kick near vss at the lower vn} 1470 500 0 0 0.2 0.2 {}
C {nfet.sym} 1400 520 0 0 {name=NN3 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1420 490 0 1 {name=l31 lab=kick}
C {lab_pin.sym} 1420 550 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1380 520 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 1420 520 0 1 {name=l34 lab=vss}
T {nfin=1: pulls vp down and vn up while kick is high} 2170 500 0 0 0.2 0.2 {}
C {nfet.sym} 2100 520 0 0 {name=NN4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 490 0 1 {name=l35 lab=vp}
C {lab_pin.sym} 2120 550 0 1 {name=l36 lab=vn}
C {lab_pin.sym} 2080 520 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 2120 520 0 1 {name=l38 lab=vss}
T {Current sinks} -500 760 0 0 0.4 0.4 {}
T {nfin=192 slvt: copy of NN2 and R1, so most of NN2's offset cancels} 70 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=NN5 model=nmos_slvt nfin=192}
C {lab_pin.sym} 20 750 0 1 {name=l39 lab=ib_pump}
C {lab_pin.sym} 20 810 0 1 {name=l40 lab=sink_pump}
C {lab_pin.sym} -20 780 0 0 {name=l41 lab=vn}
C {lab_pin.sym} 20 780 0 1 {name=l42 lab=vss}
T {15.8k: equal to R1, 160 mV} 770 760 0 0 0.2 0.2 {}
C {resistor.sym} 700 780 0 0 {name=R5 value=15.8k}
C {lab_pin.sym} 700 750 0 1 {name=l43 lab=sink_pump}
C {lab_pin.sym} 700 810 0 1 {name=l44 lab=vss}
T {nfin=192 slvt: copy of NN2} 1470 760 0 0 0.2 0.2 {}
C {nfet.sym} 1400 780 0 0 {name=NN6 model=nmos_slvt nfin=192}
C {lab_pin.sym} 1420 750 0 1 {name=l45 lab=ib_dac}
C {lab_pin.sym} 1420 810 0 1 {name=l46 lab=sink_dac}
C {lab_pin.sym} 1380 780 0 0 {name=l47 lab=vn}
C {lab_pin.sym} 1420 780 0 1 {name=l48 lab=vss}
T {15.8k: equal to R1} 2170 760 0 0 0.2 0.2 {}
C {resistor.sym} 2100 780 0 0 {name=R6 value=15.8k}
C {lab_pin.sym} 2100 750 0 1 {name=l49 lab=sink_dac}
C {lab_pin.sym} 2100 810 0 1 {name=l50 lab=vss}
T {nfin=192 slvt: copy of NN2} 2870 760 0 0 0.2 0.2 {}
C {nfet.sym} 2800 780 0 0 {name=NN7 model=nmos_slvt nfin=192}
C {lab_pin.sym} 2820 750 0 1 {name=l51 lab=ib_gm}
C {lab_pin.sym} 2820 810 0 1 {name=l52 lab=sink_gm}
C {lab_pin.sym} 2780 780 0 0 {name=l53 lab=vn}
C {lab_pin.sym} 2820 780 0 1 {name=l54 lab=vss}
T {15.8k: equal to R1} 3570 760 0 0 0.2 0.2 {}
C {resistor.sym} 3500 780 0 0 {name=R7 value=15.8k}
C {lab_pin.sym} 3500 750 0 1 {name=l55 lab=sink_gm}
C {lab_pin.sym} 3500 810 0 1 {name=l56 lab=vss}
T {vcm buffer} -500 1020 0 0 0.4 0.4 {}
T {100k: vdd/2 reference at 3.5 uA} 70 1020 0 0 0.2 0.2 {}
C {resistor.sym} 0 1040 0 0 {name=R2 value=100k}
C {lab_pin.sym} 0 1010 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 0 1070 0 1 {name=l58 lab=vref}
T {100k: equal to R2} 770 1020 0 0 0.2 0.2 {}
C {resistor.sym} 700 1040 0 0 {name=R3 value=100k}
C {lab_pin.sym} 700 1010 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 700 1070 0 1 {name=l60 lab=vss}
T {nfin=16: 20 uA tail, twice NN1} 1470 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1040 0 0 {name=NN8 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1420 1010 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 1420 1070 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1380 1040 0 0 {name=l63 lab=vn}
C {lab_pin.sym} 1420 1040 0 1 {name=l64 lab=vss}
T {nfin=4 slvt: low Vgs keeps NN8 saturated at vcm = 0.33 V (ss)} 70 1280 0 0 0.2 0.2 {}
C {nfet.sym} 0 1300 0 0 {name=NN9 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 1270 0 1 {name=l65 lab=mirror}
C {lab_pin.sym} 20 1330 0 1 {name=l66 lab=tail}
C {lab_pin.sym} -20 1300 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 20 1300 0 1 {name=l68 lab=vss}
T {nfin=4 slvt: matches NN9} 770 1280 0 0 0.2 0.2 {}
C {nfet.sym} 700 1300 0 0 {name=NN10 model=nmos_slvt nfin=4}
C {lab_pin.sym} 720 1270 0 1 {name=l69 lab=drive}
C {lab_pin.sym} 720 1330 0 1 {name=l70 lab=tail}
C {lab_pin.sym} 680 1300 0 0 {name=l71 lab=vref}
C {lab_pin.sym} 720 1300 0 1 {name=l72 lab=vss}
T {nfin=4: same current per fin as NP7, so drive rests at the NP7 bias} 1470 1280 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1300 0 0 {name=NP5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 1270 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1420 1330 0 1 {name=l74 lab=mirror}
C {lab_pin.sym} 1380 1300 0 0 {name=l75 lab=mirror}
C {lab_pin.sym} 1420 1300 0 1 {name=l76 lab=vdd}
T {nfin=4: matches NP5} 2170 1280 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1300 0 0 {name=NP6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2120 1270 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2120 1330 0 1 {name=l78 lab=drive}
C {lab_pin.sym} 2080 1300 0 0 {name=l79 lab=mirror}
C {lab_pin.sym} 2120 1300 0 1 {name=l80 lab=vdd}
T {40k: lag network, phase margin above 70 degrees with 4 to 6 pF} 2870 1280 0 0 0.2 0.2 {}
C {resistor.sym} 2800 1300 0 0 {name=R4 value=40k}
C {lab_pin.sym} 2800 1270 0 1 {name=l81 lab=drive}
C {lab_pin.sym} 2800 1330 0 1 {name=l82 lab=lag}
T {120f: lag zero near 30 MHz, recovery within 25 ns} 3570 1280 0 0 0.2 0.2 {}
C {capacitor.sym} 3500 1300 0 0 {name=C1 value=120f}
C {lab_pin.sym} 3500 1270 0 1 {name=l83 lab=lag}
C {lab_pin.sym} 3500 1330 0 1 {name=l84 lab=vdd}
T {nfin=48: 120 uA at rest, about 200 uA when sourcing 80 uA} 70 1540 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=NP7 model=pmos_lvt nfin=48}
C {lab_pin.sym} 20 1530 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l86 lab=vcm}
C {lab_pin.sym} -20 1560 0 0 {name=l87 lab=drive}
C {lab_pin.sym} 20 1560 0 1 {name=l88 lab=vdd}
T {nfin=96: 120 uA class-A sink, 12 times NN1} 770 1540 0 0 0.2 0.2 {}
C {nfet.sym} 700 1560 0 0 {name=NN11 model=nmos_lvt nfin=96}
C {lab_pin.sym} 720 1530 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 720 1590 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 680 1560 0 0 {name=l91 lab=vn}
C {lab_pin.sym} 720 1560 0 1 {name=l92 lab=vss}
