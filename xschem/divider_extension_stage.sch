v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* divider_extension_stage.sch  Third divider stage, active for ratios 15 to 20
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
C {ipin.sym} -300 -110 0 0 {name=p4 lab=enable_b}
C {opin.sym} -300 -80 0 0 {name=p5 lab=mod_out}
T {Toggle latch, fo next = NOR(fo, enable_b)} -40 -90 0 0 0.4 0.4 {}
T {nfin=1: quarter-rate input, minimum size} -20 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=toggle_sample}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=fo}
T {nfin=1: clears fo below ratio 16} 440 50 0 0 0.2 0.2 {}
C {nfet.sym} 460 0 0 0 {name=NN2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=toggle_sample}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=enable_b}
T {nfin=2: two in series with the clocked pfet} 900 50 0 0 0.2 0.2 {}
C {pfet.sym} 920 0 0 0 {name=NP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 940 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 940 30 0 1 {name=l10 lab=toggle_pullup}
C {lab_pin.sym} 940 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l12 lab=fo}
T {nfin=2: two in series with the clocked pfet} 1360 50 0 0 0.2 0.2 {}
C {pfet.sym} 1380 0 0 0 {name=NP2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1400 -30 0 1 {name=l13 lab=toggle_pullup}
C {lab_pin.sym} 1400 30 0 1 {name=l14 lab=toggle_gate}
C {lab_pin.sym} 1400 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1360 0 0 0 {name=l16 lab=enable_b}
T {nfin=2: clocked end of the pull-up} 1820 50 0 0 0.2 0.2 {}
C {pfet.sym} 1840 0 0 0 {name=NP3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1860 -30 0 1 {name=l17 lab=toggle_gate}
C {lab_pin.sym} 1860 30 0 1 {name=l18 lab=toggle_sample}
C {lab_pin.sym} 1860 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=fin}
T {Evaluate, output and mod_out} -40 170 0 0 0.4 0.4 {}
T {nfin=1: precharge, quarter rate} -20 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=NP4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=toggle_eval}
C {lab_pin.sym} 20 260 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=fin}
T {nfin=2: evaluate stack, beats the keeper} 440 310 0 0 0.2 0.2 {}
C {nfet.sym} 460 260 0 0 {name=NN3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 230 0 1 {name=l25 lab=toggle_eval}
C {lab_pin.sym} 480 290 0 1 {name=l26 lab=toggle_eval_foot}
C {lab_pin.sym} 480 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l28 lab=toggle_sample}
T {nfin=2: evaluate stack, beats the keeper} 900 310 0 0 0.2 0.2 {}
C {nfet.sym} 920 260 0 0 {name=NN4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 940 230 0 1 {name=l29 lab=toggle_eval_foot}
C {lab_pin.sym} 940 290 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 940 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 900 260 0 0 {name=l32 lab=fin}
T {nfin=1: rvt keeper, holds toggle_eval while fo is low, evaluate stack overpowers it} 1360 310 0 0 0.2 0.2 {}
C {pfet.sym} 1380 260 0 0 {name=NP5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1400 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1400 290 0 1 {name=l34 lab=toggle_eval}
C {lab_pin.sym} 1400 260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1360 260 0 0 {name=l36 lab=fo}
T {nfin=2: output stage} 1820 310 0 0 0.2 0.2 {}
C {pfet.sym} 1840 260 0 0 {name=NP6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1860 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1860 290 0 1 {name=l38 lab=fo}
C {lab_pin.sym} 1860 260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=l40 lab=toggle_eval}
T {nfin=2: output stage} -20 570 0 0 0.2 0.2 {}
C {nfet.sym} 0 520 0 0 {name=NN5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=fo}
C {lab_pin.sym} 20 550 0 1 {name=l42 lab=fo_foot}
C {lab_pin.sym} 20 520 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=fin}
T {nfin=2: output stage} 440 570 0 0 0.2 0.2 {}
C {nfet.sym} 460 520 0 0 {name=NN6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 490 0 1 {name=l45 lab=fo_foot}
C {lab_pin.sym} 480 550 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 480 520 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l48 lab=toggle_eval}
T {nfin=1: mod_in of the second cell} 900 570 0 0 0.2 0.2 {}
C {pfet.sym} 920 520 0 0 {name=NP7 model=pmos_lvt nfin=1}
C {lab_pin.sym} 940 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 940 550 0 1 {name=l50 lab=mod_out}
C {lab_pin.sym} 940 520 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900 520 0 0 {name=l52 lab=fo}
T {nfin=1: mod_in of the second cell} 1360 570 0 0 0.2 0.2 {}
C {nfet.sym} 1380 520 0 0 {name=NN7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1400 490 0 1 {name=l53 lab=mod_out}
C {lab_pin.sym} 1400 550 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1400 520 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1360 520 0 0 {name=l56 lab=fo}
