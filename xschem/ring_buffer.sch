v {xschem version=3.4.6 file_version=1.2
* ----------------------------------------------------------------------------
* ring_buffer.sch  Ring swing to full-swing clock pair
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -280 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -250 0 0 {name=p6 lab=clkb}
T {10f: passes the ring swing, a few percent of the node} 20 -15 0 0 0.2 0.2 {}
C {capacitor.sym} 0 0 0 0 {name=C1 value=10f}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=coupled_p}
T {200k: self-bias, high-pass corner under the lowest band} 220 -15 0 0 0.2 0.2 {}
C {resistor.sym} 200 0 0 0 {name=R1 value=200k}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=coupled_p}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=first_p}
T {nfin=3: weak pull-up, trims clk duty to 50%} 460 -75 0 0 0.2 0.2 {}
C {pfet.sym} 400 -60 0 0 {name=NP1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 420 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=first_p}
C {lab_pin.sym} 420 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l8 lab=coupled_p}
T {nfin=6: self-biased at its trip point} 460 45 0 0 0.2 0.2 {}
C {nfet.sym} 400 60 0 0 {name=NN1 model=nmos_lvt nfin=6}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=first_p}
C {lab_pin.sym} 420 90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=l12 lab=coupled_p}
T {nfin=5: strong pull-up, trims clk duty} 860 -75 0 0 0.2 0.2 {}
C {pfet.sym} 800 -60 0 0 {name=NP2 model=pmos_lvt nfin=5}
C {lab_pin.sym} 820 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 820 -30 0 1 {name=l14 lab=second_p}
C {lab_pin.sym} 820 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l16 lab=first_p}
T {nfin=4: restores the edge} 860 45 0 0 0.2 0.2 {}
C {nfet.sym} 800 60 0 0 {name=NN2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=second_p}
C {lab_pin.sym} 820 90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 780 60 0 0 {name=l20 lab=first_p}
T {nfin=6: drives two divider inputs} 1260 -75 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -60 0 0 {name=NP3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1220 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 lab=clkb}
C {lab_pin.sym} 1220 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l24 lab=second_p}
T {nfin=6: drives two divider inputs} 1260 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 60 0 0 {name=NN3 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=clkb}
C {lab_pin.sym} 1220 90 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l28 lab=second_p}
T {10f: passes the ring swing, a few percent of the node} 20 485 0 0 0.2 0.2 {}
C {capacitor.sym} 0 500 0 0 {name=C2 value=10f}
C {lab_pin.sym} 0 470 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 0 530 0 1 {name=l30 lab=coupled_n}
T {200k: self-bias, high-pass corner under the lowest band} 220 485 0 0 0.2 0.2 {}
C {resistor.sym} 200 500 0 0 {name=R2 value=200k}
C {lab_pin.sym} 200 470 0 1 {name=l31 lab=coupled_n}
C {lab_pin.sym} 200 530 0 1 {name=l32 lab=first_n}
T {nfin=3: weak pull-up, trims clk duty to 50%} 460 425 0 0 0.2 0.2 {}
C {pfet.sym} 400 440 0 0 {name=NP4 model=pmos_lvt nfin=3}
C {lab_pin.sym} 420 410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 420 470 0 1 {name=l34 lab=first_n}
C {lab_pin.sym} 420 440 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 380 440 0 0 {name=l36 lab=coupled_n}
T {nfin=6: self-biased at its trip point} 460 545 0 0 0.2 0.2 {}
C {nfet.sym} 400 560 0 0 {name=NN4 model=nmos_lvt nfin=6}
C {lab_pin.sym} 420 530 0 1 {name=l37 lab=first_n}
C {lab_pin.sym} 420 590 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 560 0 0 {name=l40 lab=coupled_n}
T {nfin=5: strong pull-up, trims clk duty} 860 425 0 0 0.2 0.2 {}
C {pfet.sym} 800 440 0 0 {name=NP5 model=pmos_lvt nfin=5}
C {lab_pin.sym} 820 410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 820 470 0 1 {name=l42 lab=second_n}
C {lab_pin.sym} 820 440 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 780 440 0 0 {name=l44 lab=first_n}
T {nfin=4: restores the edge} 860 545 0 0 0.2 0.2 {}
C {nfet.sym} 800 560 0 0 {name=NN5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 530 0 1 {name=l45 lab=second_n}
C {lab_pin.sym} 820 590 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 820 560 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 780 560 0 0 {name=l48 lab=first_n}
T {nfin=6: drives two divider inputs} 1260 425 0 0 0.2 0.2 {}
C {pfet.sym} 1200 440 0 0 {name=NP6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1220 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 470 0 1 {name=l50 lab=clk}
C {lab_pin.sym} 1220 440 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 440 0 0 {name=l52 lab=second_n}
T {nfin=6: drives two divider inputs} 1260 545 0 0 0.2 0.2 {}
C {nfet.sym} 1200 560 0 0 {name=NN6 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1220 530 0 1 {name=l53 lab=clk}
C {lab_pin.sym} 1220 590 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1220 560 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1180 560 0 0 {name=l56 lab=second_n}
T {nfin=2: weak, holds the pair complementary} 1660 -75 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -60 0 0 {name=NP7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1620 -90 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1620 -30 0 1 {name=l58 lab=second_p}
C {lab_pin.sym} 1620 -60 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 -60 0 0 {name=l60 lab=second_n}
T {nfin=2: weak, holds the pair complementary} 1660 45 0 0 0.2 0.2 {}
C {nfet.sym} 1600 60 0 0 {name=NN7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 30 0 1 {name=l61 lab=second_p}
C {lab_pin.sym} 1620 90 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1620 60 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l64 lab=second_n}
T {nfin=2: weak, holds the pair complementary} 2060 -75 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -60 0 0 {name=NP8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2020 -90 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2020 -30 0 1 {name=l66 lab=second_n}
C {lab_pin.sym} 2020 -60 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1980 -60 0 0 {name=l68 lab=second_p}
T {nfin=2: weak, holds the pair complementary} 2060 45 0 0 0.2 0.2 {}
C {nfet.sym} 2000 60 0 0 {name=NN8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2020 30 0 1 {name=l69 lab=second_n}
C {lab_pin.sym} 2020 90 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1980 60 0 0 {name=l72 lab=second_p}
