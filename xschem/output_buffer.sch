v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* output_buffer.sch  Inverter chain into the clock output load
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=in}
C {opin.sym} -400 -510 0 0 {name=p4 lab=out}
T {nfin=2: light load on the multiplexer node} 60 -45 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NPB1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=stage1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=2: light load on the multiplexer node} 60 75 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=NNB1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {nfin=5: taper of about 2.5} 460 -45 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NPB2 model=pmos_lvt nfin=5}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=stage2}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {nfin=5: taper of about 2.5} 460 75 0 0 0.2 0.2 {}
C {nfet.sym} 400 120 0 0 {name=NNB2 model=nmos_lvt nfin=5}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 420 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=vss}
T {nfin=12: taper of about 2.5} 860 -45 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=NPB3 model=pmos_lvt nfin=12}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=stage3}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {nfin=12: taper of about 2.5} 860 75 0 0 0.2 0.2 {}
C {nfet.sym} 800 120 0 0 {name=NNB3 model=nmos_lvt nfin=12}
C {lab_pin.sym} 820 90 0 1 {name=l21 lab=stage3}
C {lab_pin.sym} 780 120 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 820 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l24 lab=vss}
T {nfin=34: six fins over the nmos to even the edges into 20 fF} 1260 -45 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NPB4 model=pmos_lvt nfin=34}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {nfin=28: 20 fF load, edges of about 15 ps at tt} 1260 75 0 0 0.2 0.2 {}
C {nfet.sym} 1200 120 0 0 {name=NNB4 model=nmos_lvt nfin=28}
C {lab_pin.sym} 1220 90 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1180 120 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 1220 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l32 lab=vss}
