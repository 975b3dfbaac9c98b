v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* band_capacitor.sch  Binary switched capacitors of one ring node
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=node}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=b3}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=b4}
T {10.5f: weight 1, with CF the step from band 0 to 1 leaves 6% of overlap at ss} 20 -135 0 0 0.2 0.2 {}
C {capacitor.sym} 0 -120 0 0 {name=C0 value=10.5f}
C {lab_pin.sym} 0 -150 0 1 {name=l1 lab=node}
C {lab_pin.sym} 0 -90 0 1 {name=l2 lab=plate0}
T {nfin=28: wRC 0.2 at ss reached at 9.8 GHz, band 1 tops at 5.7 GHz} 40 -15 0 0 0.2 0.2 {}
C {nfet.sym} -20 0 0 0 {name=NN0 model=nmos_lvt nfin=28}
C {lab_pin.sym} 0 -30 0 1 {name=l3 lab=plate0}
C {lab_pin.sym} 0 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 0 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=b0}
T {21f: weight 2 of the band code} 420 -135 0 0 0.2 0.2 {}
C {capacitor.sym} 400 -120 0 0 {name=C1 value=21f}
C {lab_pin.sym} 400 -150 0 1 {name=l7 lab=node}
C {lab_pin.sym} 400 -90 0 1 {name=l8 lab=plate1}
T {nfin=48: wRC 0.2 at ss reached at 8.4 GHz, band 2 tops at 5.1 GHz} 440 -15 0 0 0.2 0.2 {}
C {nfet.sym} 380 0 0 0 {name=NN1 model=nmos_lvt nfin=48}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=plate1}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l12 lab=b1}
T {42f: weight 4 of the band code} 820 -135 0 0 0.2 0.2 {}
C {capacitor.sym} 800 -120 0 0 {name=C2 value=42f}
C {lab_pin.sym} 800 -150 0 1 {name=l13 lab=node}
C {lab_pin.sym} 800 -90 0 1 {name=l14 lab=plate2}
T {nfin=88: wRC 0.2 at ss reached at 7.7 GHz, band 4 tops at 4.3 GHz} 840 -15 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=NN2 model=nmos_lvt nfin=88}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=plate2}
C {lab_pin.sym} 800 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l18 lab=b2}
T {84f: weight 8 of the band code} 1220 -135 0 0 0.2 0.2 {}
C {capacitor.sym} 1200 -120 0 0 {name=C3 value=84f}
C {lab_pin.sym} 1200 -150 0 1 {name=l19 lab=node}
C {lab_pin.sym} 1200 -90 0 1 {name=l20 lab=plate3}
T {nfin=132: wRC 0.2 at ss reached at 5.8 GHz, band 8 tops at 3.2 GHz} 1240 -15 0 0 0.2 0.2 {}
C {nfet.sym} 1180 0 0 0 {name=NN3 model=nmos_lvt nfin=132}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 lab=plate3}
C {lab_pin.sym} 1200 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l24 lab=b3}
T {168f: weight 16 of the band code} 1620 -135 0 0 0.2 0.2 {}
C {capacitor.sym} 1600 -120 0 0 {name=C4 value=168f}
C {lab_pin.sym} 1600 -150 0 1 {name=l25 lab=node}
C {lab_pin.sym} 1600 -90 0 1 {name=l26 lab=plate4}
T {nfin=160: wRC 0.2 at ss reached at 3.5 GHz, band 16 tops at 2.2 GHz} 1640 -15 0 0 0.2 0.2 {}
C {nfet.sym} 1580 0 0 0 {name=NN4 model=nmos_lvt nfin=160}
C {lab_pin.sym} 1600 -30 0 1 {name=l27 lab=plate4}
C {lab_pin.sym} 1600 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1600 0 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l30 lab=b4}
T {A bit at 1 connects its capacitor, so band 31 is the slowest. Each bit's fastest band is the one with that bit alone set.} 0 -300 0 0 0.25 0.25 {}
T {About 7.3 kOhm per fin at ss. A switch with wRC 0.82 at 5 GHz showed 48 of 84 fF, so the band hid its capacitance at speed.} 0 -270 0 0 0.2 0.2 {}
T {15f fixed: with the weights above, band 0 tops at 5.22 GHz with slow transistors at -40 C and 0.665 V, and band 31 bottoms at 2.41 GHz with fast transistors at 110 C and 0.735 V} 2020 -135 0 0 0.2 0.2 {}
C {capacitor.sym} 2000 -120 0 0 {name=CF value=15f}
C {lab_pin.sym} 2000 -150 0 1 {name=l31 lab=node}
C {lab_pin.sym} 2000 -90 0 1 {name=l32 lab=vss}
