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
T {15k: 255k / 17, the same 150 mV drop as every source} 60 -375 0 0 0.2 0.2 {}
T {nfin=17: 10 uA over 17 fins gives 0.59 uA per fin} 60 -255 0 0 0.2 0.2 {}
T {100k: with C1 a 40 kHz corner, far below the loop bandwidth} 360 -375 0 0 0.2 0.2 {}
T {40p: holds vbias against the kick of switching cells, and with R2 a 40 kHz corner, because at 10p diode and reference noise set most of the jitter estimate} 660 -375 0 0 0.2 0.2 {}
T {80.4: 255k / 3170} 960 -375 0 0 0.2 0.2 {}
T {nfin=3170: 1.86 mA base at tail = 0.35 V, an exact copy of the cells at 0.59 uA per fin} 960 -255 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=ib}
C {opin.sym} -300 -210 0 0 {name=p4 lab=vbias}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=tail}
C {resistor.sym} 0 -360 0 0 {name=R1 value=15.0k}
C {lab_pin.sym} 0 -390 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -330 0 1 {name=l2 lab=reference}
C {pfet.sym} 0 -240 0 0 {name=NP1 model=pmos_lvt nfin=17}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=ib}
C {lab_pin.sym} -20 -240 0 0 {name=l4 lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=reference}
C {lab_pin.sym} 20 -240 0 1 {name=l6 lab=vdd}
C {resistor.sym} 300 -360 0 0 {name=R2 value=100k}
C {lab_pin.sym} 300 -390 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 300 -330 0 1 {name=l8 lab=vbias}
C {capacitor.sym} 600 -360 0 0 {name=C1 value=40p}
C {lab_pin.sym} 600 -390 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 600 -330 0 1 {name=l10 lab=vbias}
C {resistor.sym} 900 -360 0 0 {name=R3 value=80.4}
C {lab_pin.sym} 900 -390 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 900 -330 0 1 {name=l12 lab=base_source}
C {pfet.sym} 900 -240 0 0 {name=NP2 model=pmos_lvt nfin=3170}
C {lab_pin.sym} 920 -210 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 880 -240 0 0 {name=l14 lab=vbias}
C {lab_pin.sym} 920 -270 0 1 {name=l15 lab=base_source}
C {lab_pin.sym} 920 -240 0 1 {name=l16 lab=vdd}
