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
T {10.625k: 170k / 16, drops 100 mV at 9.4 uA, which cuts the source's offset and noise about threefold} 60 -315 0 0 0.2 0.2 {}
T {nfin=16: 16 copies of the binary source at 0.59 uA per fin} 60 -195 0 0 0.2 0.2 {}
T {nfin=16: 16 copies of the binary switch} 60 -75 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vbias}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=bit_b}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
C {resistor.sym} 0 -300 0 0 {name=R1 value=10.625k}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=source}
C {pfet.sym} 0 -180 0 0 {name=NP1 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=common}
C {lab_pin.sym} -20 -180 0 0 {name=l4 lab=vbias}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=source}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=vdd}
C {pfet.sym} 0 -60 0 0 {name=NP2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=out}
C {lab_pin.sym} -20 -60 0 0 {name=l8 lab=bit_b}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=common}
C {lab_pin.sym} 20 -60 0 1 {name=l10 lab=vdd}
T {An off cell is switched off rather than steered to vss, so it draws no current. Its common node floats up to vdd and returns that charge to the tail at the next turn-on.} -300 -420 0 0 0.25 0.25 {}
