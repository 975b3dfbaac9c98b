v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* dac_bias.sch  Integral DAC reference diode and base current
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {nfin=17: 10 uA over 17 fins gives 0.6 uA per source fin} 60 -255 0 0 0.2 0.2 {}
T {nfin=17: same as NP1, lower device} 60 -135 0 0 0.2 0.2 {}
T {nfin=1088: sets the 1.4 mA base current at tail = 0.4 V} 360 -255 0 0 0.2 0.2 {}
T {500f: holds ib against the kick of a switching unit cell} 640 -255 0 0 0.2 0.2 {}
T {20k: separates the binary gate line from ib, carries no DC current} 840 -255 0 0 0.2 0.2 {}
T {100f: filters the binary gate line with R1} 1040 -255 0 0 0.2 0.2 {}
T {20k: keeps the base gate off ib, so a tail step coupled through NP3 does not move the unit cell bias} 1240 -255 0 0 0.2 0.2 {}
T {2p: filters the base gate with R2, 40 ns at tt} 1440 -255 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=ib}
C {opin.sym} -300 -210 0 0 {name=p4 lab=vbias_binary}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=tail}
C {pfet.sym} 0 -240 0 0 {name=NP1 model=pmos_lvt nfin=17}
C {lab_pin.sym} 20 -210 0 1 {name=l1 lab=reference}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=vdd}
C {pfet.sym} 0 -120 0 0 {name=NP2 model=pmos_lvt nfin=17}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=ib}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=reference}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vdd}
C {pfet.sym} 300 -240 0 0 {name=NP3 model=pmos_lvt nfin=1088}
C {lab_pin.sym} 320 -210 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=base_gate}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=l12 lab=vdd}
C {capacitor.sym} 600 -240 0 0 {name=C1 value=500f}
C {lab_pin.sym} 600 -270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 600 -210 0 1 {name=l14 lab=ib}
C {resistor.sym} 800 -240 0 0 {name=R1 value=20k}
C {lab_pin.sym} 800 -270 0 1 {name=l15 lab=ib}
C {lab_pin.sym} 800 -210 0 1 {name=l16 lab=vbias_binary}
C {capacitor.sym} 1000 -240 0 0 {name=C2 value=100f}
C {lab_pin.sym} 1000 -270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1000 -210 0 1 {name=l18 lab=vbias_binary}
C {resistor.sym} 1200 -240 0 0 {name=R2 value=20k}
C {lab_pin.sym} 1200 -270 0 1 {name=l19 lab=ib}
C {lab_pin.sym} 1200 -210 0 1 {name=l20 lab=base_gate}
C {capacitor.sym} 1400 -240 0 0 {name=C3 value=2p}
C {lab_pin.sym} 1400 -270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1400 -210 0 1 {name=l22 lab=base_gate}
