v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* proportional_filter.sch  Proportional path resistor, ripple and vcm decoupling
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vprop}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vcm}
T {2k: proportional path resistor} 30 -20 0 0 0.2 0.2 {}
C {resistor.sym} 0 0 0 0 {name=R1 value=2k}
T {250f: ripple capacitor, RC near Tref/8} 730 -20 0 0 0.2 0.2 {}
C {capacitor.sym} 700 0 0 0 {name=C1 value=250f}
T {5p: dominant pole of the vcm buffer in bias} 1430 -20 0 0 0.2 0.2 {}
C {capacitor.sym} 1400 0 0 0 {name=C2 value=5p}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vprop}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} 700 -30 0 1 {name=l3 lab=vprop}
C {lab_pin.sym} 700 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1400 -30 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 1400 30 0 1 {name=l6 lab=vss}
