v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* ring_stage.sch  Pseudo-differential ring stage with latch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=tail}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -280 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -250 0 0 {name=p6 lab=outn}
T {nfin=320: sets the tail near 0.35 V at 2 mA} 60 -75 0 0 0.2 0.2 {}
C {pfet.sym} 0 -60 0 0 {name=NP1 model=pmos_lvt nfin=320}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=inp}
T {nfin=320: matches NP1, equal edges} 60 45 0 0 0.2 0.2 {}
C {nfet.sym} 0 60 0 0 {name=NN1 model=nmos_lvt nfin=320}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=inp}
T {nfin=320: same as NP1} 460 -75 0 0 0.2 0.2 {}
C {pfet.sym} 400 -60 0 0 {name=NP2 model=pmos_lvt nfin=320}
C {lab_pin.sym} 420 -90 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 420 -60 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 380 -60 0 0 {name=l12 lab=inn}
T {nfin=320: same as NN1} 460 45 0 0 0.2 0.2 {}
C {nfet.sym} 400 60 0 0 {name=NN2 model=nmos_lvt nfin=320}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 420 90 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=l16 lab=inn}
T {nfin=160: half the inverter, breaks a common-mode lock} 860 -75 0 0 0.2 0.2 {}
C {pfet.sym} 800 -60 0 0 {name=NP3 model=pmos_lvt nfin=160}
C {lab_pin.sym} 820 -90 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 820 -60 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 780 -60 0 0 {name=l20 lab=outn}
T {nfin=160: half the inverter, breaks a common-mode lock} 860 45 0 0 0.2 0.2 {}
C {nfet.sym} 800 60 0 0 {name=NN3 model=nmos_lvt nfin=160}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 820 90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 60 0 0 {name=l24 lab=outn}
T {nfin=160: same as NP3} 1260 -75 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -60 0 0 {name=NP4 model=pmos_lvt nfin=160}
C {lab_pin.sym} 1220 -90 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 1220 -60 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1180 -60 0 0 {name=l28 lab=outp}
T {nfin=160: same as NN3} 1260 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 60 0 0 {name=NN4 model=nmos_lvt nfin=160}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1220 90 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l32 lab=outp}
T {PMOS bulk is tied to tail because the stage has no vdd pin.} 0 -260 0 0 0.25 0.25 {}
