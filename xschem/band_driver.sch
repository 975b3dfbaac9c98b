v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* band_driver.sch  Buffer of one band bit onto its switch gates
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {opin.sym} -400 -310 0 0 {name=p4 lab=out}
T {One driver per band bit: the gates of eight switches of up to 160 fins each. A kit inverter took about 0.45 ns to turn bit 3 off at ff and 110 C, so the ring ran a band step late.} 0 -270 0 0 0.25 0.25 {}
T {nfin=8: a small load on the logic output, fanout 8 to the output stage} 60 -45 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=inverted}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=8: equal to NP1, the switch gates see both edges alike} 60 75 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=NN1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=inverted}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {nfin=64: 1280 fins of switch gate on bit 4, fanout 20} 460 -45 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NP2 model=pmos_lvt nfin=64}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inverted}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {nfin=64: equal to NP2} 460 75 0 0 0.2 0.2 {}
C {nfet.sym} 400 120 0 0 {name=NN2 model=nmos_lvt nfin=64}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=out}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=inverted}
C {lab_pin.sym} 420 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=vss}
