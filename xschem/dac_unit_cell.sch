v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* dac_unit_cell.sch  Integral DAC thermometer cell, 16 LSB
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {nfin=16: 16 fins at 0.6 uA per fin, exactly 16 binary sources} 60 -195 0 0 0.2 0.2 {}
T {nfin=16: same as NP1, the series pair averages two offsets} 60 -75 0 0 0.2 0.2 {}
T {nfin=16: 16 fins, same current per fin as the binary switch} -140 65 0 0 0.2 0.2 {}
T {nfin=2: small, common only needs to stay below tail while dumping} 260 65 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vbias}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=bit_b}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
C {pfet.sym} 0 -180 0 0 {name=NP1 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=stack}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=vbias}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=vdd}
C {pfet.sym} 0 -60 0 0 {name=NP2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=common}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=vbias}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=vdd}
C {pfet.sym} -200 80 0 0 {name=NP3 model=pmos_lvt nfin=16}
C {lab_pin.sym} -180 110 0 1 {name=l9 lab=out}
C {lab_pin.sym} -220 80 0 0 {name=l10 lab=bit_b}
C {lab_pin.sym} -180 50 0 1 {name=l11 lab=common}
C {lab_pin.sym} -180 80 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 80 0 0 {name=NN1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 50 0 1 {name=l13 lab=common}
C {lab_pin.sym} 180 80 0 0 {name=l14 lab=bit_b}
C {lab_pin.sym} 220 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l16 lab=vss}
