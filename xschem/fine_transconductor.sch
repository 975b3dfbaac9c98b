v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* fine_transconductor.sch  Proportional control current into the ring tail
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vprop}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=tail}
T {nfin=2: diode for the 10 uA reference} 60 -75 0 0 0.2 0.2 {}
C {pfet.sym} 0 -60 0 0 {name=NP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=ib}
T {nfin=16: 80 uA for the pair} 460 -75 0 0 0.2 0.2 {}
C {pfet.sym} 400 -60 0 0 {name=NP2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 420 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=bias_n}
C {lab_pin.sym} 420 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l8 lab=ib}
T {nfin=16: wide, low saturation voltage} 460 45 0 0 0.2 0.2 {}
C {nfet.sym} 400 60 0 0 {name=NN1 model=nmos_lvt nfin=16}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=bias_n}
C {lab_pin.sym} 420 90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=l12 lab=bias_n}
T {nfin=16: wide, the pair leaves it under 0.1 V} 860 45 0 0 0.2 0.2 {}
C {nfet.sym} 800 60 0 0 {name=NN2 model=nmos_lvt nfin=16}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=source}
C {lab_pin.sym} 820 90 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 60 0 0 {name=l16 lab=bias_n}
T {nfin=12: slvt for headroom at vcm, 3.3 uA per fin near weak inversion for more gm per uA} 1260 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 60 0 0 {name=NN3 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=drain_p}
C {lab_pin.sym} 1220 90 0 1 {name=l18 lab=source}
C {lab_pin.sym} 1220 60 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l20 lab=vprop}
T {nfin=12: matches NN3} 1660 45 0 0 0.2 0.2 {}
C {nfet.sym} 1600 60 0 0 {name=NN4 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=drain_n}
C {lab_pin.sym} 1620 90 0 1 {name=l22 lab=source}
C {lab_pin.sym} 1620 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l24 lab=vcm}
T {nfin=6: diode load of the vprop side, keeps drain_p high enough for NN3 at vprop = vcm + 100 mV} 1260 -275 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -260 0 0 {name=NP3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1220 -290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 -230 0 1 {name=l26 lab=drain_p}
C {lab_pin.sym} 1220 -260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1180 -260 0 0 {name=l28 lab=drain_p}
T {nfin=6: matches NP3} 1660 -275 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -260 0 0 {name=NP4 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1620 -290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1620 -230 0 1 {name=l30 lab=drain_n}
C {lab_pin.sym} 1620 -260 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 -260 0 0 {name=l32 lab=drain_n}
T {nfin=48: 8 x NP3, sets Kv_fine, 320 uA at vprop = vcm} 2060 -275 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -260 0 0 {name=NP5 model=pmos_lvt nfin=48}
C {lab_pin.sym} 2020 -290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2020 -230 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 2020 -260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1980 -260 0 0 {name=l36 lab=drain_p}
T {nfin=6: copies the vcm side} 2460 -275 0 0 0.2 0.2 {}
C {pfet.sym} 2400 -260 0 0 {name=NP6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 2420 -290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2420 -230 0 1 {name=l38 lab=sink_gate}
C {lab_pin.sym} 2420 -260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2380 -260 0 0 {name=l40 lab=drain_n}
T {nfin=3: diode for the sink} 2460 45 0 0 0.2 0.2 {}
C {nfet.sym} 2400 60 0 0 {name=NN5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 30 0 1 {name=l41 lab=sink_gate}
C {lab_pin.sym} 2420 90 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2420 60 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2380 60 0 0 {name=l44 lab=sink_gate}
T {nfin=24: 8 x NN5, cancels NP5 at vprop = vcm} 2860 45 0 0 0.2 0.2 {}
C {nfet.sym} 2800 60 0 0 {name=NN6 model=nmos_lvt nfin=24}
C {lab_pin.sym} 2820 30 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 2820 90 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2820 60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2780 60 0 0 {name=l48 lab=sink_gate}
T {NP5 sources and NN6 sinks copies of the two pair currents, which cancel at vprop = vcm.} 0 -460 0 0 0.25 0.25 {}
