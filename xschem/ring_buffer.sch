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
T {50k: 0.5 ns with C1, recovers fast after a step, corner well under the lowest band} 220 -15 0 0 0.2 0.2 {}
C {resistor.sym} 200 0 0 0 {name=R1 value=50k}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=coupled_p}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=first_p}
T {nfin=1, three in parallel: weak pull-up, split to average the offset} 460 -75 0 0 0.2 0.2 {}
C {pfet.sym} 400 -60 0 0 {name=NP1_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=first_p}
C {lab_pin.sym} 420 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l8 lab=coupled_p}
T {nfin=1, six in parallel: self-biased at its trip point} 460 45 0 0 0.2 0.2 {}
C {nfet.sym} 400 60 0 0 {name=NN1_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=first_p}
C {lab_pin.sym} 420 90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=l12 lab=coupled_p}
T {nfin=1, four in parallel: pull-up, trims clk duty at 5 GHz} 860 -75 0 0 0.2 0.2 {}
C {pfet.sym} 800 -60 0 0 {name=NP2_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 820 -30 0 1 {name=l14 lab=second_p}
C {lab_pin.sym} 820 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l16 lab=first_p}
T {nfin=1, four in parallel: restores the edge} 860 45 0 0 0.2 0.2 {}
C {nfet.sym} 800 60 0 0 {name=NN2_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=second_p}
C {lab_pin.sym} 820 90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 780 60 0 0 {name=l20 lab=first_p}
T {nfin=1, six in parallel: drives two divider inputs} 1260 -75 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -60 0 0 {name=NP3_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 lab=clkb}
C {lab_pin.sym} 1220 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l24 lab=second_p}
T {nfin=1, six in parallel: drives two divider inputs} 1260 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 60 0 0 {name=NN3_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=clkb}
C {lab_pin.sym} 1220 90 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l28 lab=second_p}
T {10f: passes the ring swing, a few percent of the node} 20 485 0 0 0.2 0.2 {}
C {capacitor.sym} 0 500 0 0 {name=C2 value=10f}
C {lab_pin.sym} 0 470 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 0 530 0 1 {name=l30 lab=coupled_n}
T {50k: 0.5 ns with C1, recovers fast after a step, corner well under the lowest band} 220 485 0 0 0.2 0.2 {}
C {resistor.sym} 200 500 0 0 {name=R2 value=50k}
C {lab_pin.sym} 200 470 0 1 {name=l31 lab=coupled_n}
C {lab_pin.sym} 200 530 0 1 {name=l32 lab=first_n}
T {nfin=1, three in parallel: weak pull-up, split to average the offset} 460 425 0 0 0.2 0.2 {}
C {pfet.sym} 400 440 0 0 {name=NP4_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 420 470 0 1 {name=l34 lab=first_n}
C {lab_pin.sym} 420 440 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 380 440 0 0 {name=l36 lab=coupled_n}
T {nfin=1, six in parallel: self-biased at its trip point} 460 545 0 0 0.2 0.2 {}
C {nfet.sym} 400 560 0 0 {name=NN4_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 530 0 1 {name=l37 lab=first_n}
C {lab_pin.sym} 420 590 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 560 0 0 {name=l40 lab=coupled_n}
T {nfin=1, four in parallel: pull-up, trims clk duty at 5 GHz} 860 425 0 0 0.2 0.2 {}
C {pfet.sym} 800 440 0 0 {name=NP5_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 820 470 0 1 {name=l42 lab=second_n}
C {lab_pin.sym} 820 440 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 780 440 0 0 {name=l44 lab=first_n}
T {nfin=1, four in parallel: restores the edge} 860 545 0 0 0.2 0.2 {}
C {nfet.sym} 800 560 0 0 {name=NN5_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 530 0 1 {name=l45 lab=second_n}
C {lab_pin.sym} 820 590 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 820 560 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 780 560 0 0 {name=l48 lab=first_n}
T {nfin=1, six in parallel: drives two divider inputs} 1260 425 0 0 0.2 0.2 {}
C {pfet.sym} 1200 440 0 0 {name=NP6_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 470 0 1 {name=l50 lab=clk}
C {lab_pin.sym} 1220 440 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 440 0 0 {name=l52 lab=second_n}
T {nfin=1, six in parallel: drives two divider inputs} 1260 545 0 0 0.2 0.2 {}
C {nfet.sym} 1200 560 0 0 {name=NN6_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 530 0 1 {name=l53 lab=clk}
C {lab_pin.sym} 1220 590 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1220 560 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1180 560 0 0 {name=l56 lab=second_n}
T {nfin=1, two in parallel: weak, holds the pair complementary} 1660 -75 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -60 0 0 {name=NP7_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 -90 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1620 -30 0 1 {name=l58 lab=second_p}
C {lab_pin.sym} 1620 -60 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 -60 0 0 {name=l60 lab=second_n}
T {nfin=1, two in parallel: weak, holds the pair complementary} 1660 45 0 0 0.2 0.2 {}
C {nfet.sym} 1600 60 0 0 {name=NN7_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 30 0 1 {name=l61 lab=second_p}
C {lab_pin.sym} 1620 90 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1620 60 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l64 lab=second_n}
T {nfin=1, two in parallel: weak, holds the pair complementary} 2060 -75 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -60 0 0 {name=NP8_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 -90 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2020 -30 0 1 {name=l66 lab=second_n}
C {lab_pin.sym} 2020 -60 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1980 -60 0 0 {name=l68 lab=second_p}
T {nfin=1, two in parallel: weak, holds the pair complementary} 2060 45 0 0 0.2 0.2 {}
C {nfet.sym} 2000 60 0 0 {name=NN8_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 30 0 1 {name=l69 lab=second_n}
C {lab_pin.sym} 2020 90 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1980 60 0 0 {name=l72 lab=second_p}
C {pfet.sym} 0 990 0 0 {name=NP1_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 960 0 1 {name=l900 lab=vdd}
C {lab_pin.sym} 20 1020 0 1 {name=l901 lab=first_p}
C {lab_pin.sym} 20 990 0 1 {name=l902 lab=vdd}
C {lab_pin.sym} -20 990 0 0 {name=l903 lab=coupled_p}
C {pfet.sym} 120 990 0 0 {name=NP1_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 960 0 1 {name=l904 lab=vdd}
C {lab_pin.sym} 140 1020 0 1 {name=l905 lab=first_p}
C {lab_pin.sym} 140 990 0 1 {name=l906 lab=vdd}
C {lab_pin.sym} 100 990 0 0 {name=l907 lab=coupled_p}
C {nfet.sym} 0 1190 0 0 {name=NN1_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1160 0 1 {name=l908 lab=first_p}
C {lab_pin.sym} 20 1220 0 1 {name=l909 lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=l910 lab=vss}
C {lab_pin.sym} -20 1190 0 0 {name=l911 lab=coupled_p}
C {nfet.sym} 120 1190 0 0 {name=NN1_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 1160 0 1 {name=l912 lab=first_p}
C {lab_pin.sym} 140 1220 0 1 {name=l913 lab=vss}
C {lab_pin.sym} 140 1190 0 1 {name=l914 lab=vss}
C {lab_pin.sym} 100 1190 0 0 {name=l915 lab=coupled_p}
C {nfet.sym} 240 1190 0 0 {name=NN1_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 1160 0 1 {name=l916 lab=first_p}
C {lab_pin.sym} 260 1220 0 1 {name=l917 lab=vss}
C {lab_pin.sym} 260 1190 0 1 {name=l918 lab=vss}
C {lab_pin.sym} 220 1190 0 0 {name=l919 lab=coupled_p}
C {nfet.sym} 360 1190 0 0 {name=NN1_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 1160 0 1 {name=l920 lab=first_p}
C {lab_pin.sym} 380 1220 0 1 {name=l921 lab=vss}
C {lab_pin.sym} 380 1190 0 1 {name=l922 lab=vss}
C {lab_pin.sym} 340 1190 0 0 {name=l923 lab=coupled_p}
C {nfet.sym} 480 1190 0 0 {name=NN1_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 1160 0 1 {name=l924 lab=first_p}
C {lab_pin.sym} 500 1220 0 1 {name=l925 lab=vss}
C {lab_pin.sym} 500 1190 0 1 {name=l926 lab=vss}
C {lab_pin.sym} 460 1190 0 0 {name=l927 lab=coupled_p}
C {pfet.sym} 0 1390 0 0 {name=NP2_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1360 0 1 {name=l928 lab=vdd}
C {lab_pin.sym} 20 1420 0 1 {name=l929 lab=second_p}
C {lab_pin.sym} 20 1390 0 1 {name=l930 lab=vdd}
C {lab_pin.sym} -20 1390 0 0 {name=l931 lab=first_p}
C {pfet.sym} 120 1390 0 0 {name=NP2_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 1360 0 1 {name=l932 lab=vdd}
C {lab_pin.sym} 140 1420 0 1 {name=l933 lab=second_p}
C {lab_pin.sym} 140 1390 0 1 {name=l934 lab=vdd}
C {lab_pin.sym} 100 1390 0 0 {name=l935 lab=first_p}
C {pfet.sym} 240 1390 0 0 {name=NP2_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 1360 0 1 {name=l936 lab=vdd}
C {lab_pin.sym} 260 1420 0 1 {name=l937 lab=second_p}
C {lab_pin.sym} 260 1390 0 1 {name=l938 lab=vdd}
C {lab_pin.sym} 220 1390 0 0 {name=l939 lab=first_p}
C {nfet.sym} 0 1590 0 0 {name=NN2_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1560 0 1 {name=l944 lab=second_p}
C {lab_pin.sym} 20 1620 0 1 {name=l945 lab=vss}
C {lab_pin.sym} 20 1590 0 1 {name=l946 lab=vss}
C {lab_pin.sym} -20 1590 0 0 {name=l947 lab=first_p}
C {nfet.sym} 120 1590 0 0 {name=NN2_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 1560 0 1 {name=l948 lab=second_p}
C {lab_pin.sym} 140 1620 0 1 {name=l949 lab=vss}
C {lab_pin.sym} 140 1590 0 1 {name=l950 lab=vss}
C {lab_pin.sym} 100 1590 0 0 {name=l951 lab=first_p}
C {nfet.sym} 240 1590 0 0 {name=NN2_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 1560 0 1 {name=l952 lab=second_p}
C {lab_pin.sym} 260 1620 0 1 {name=l953 lab=vss}
C {lab_pin.sym} 260 1590 0 1 {name=l954 lab=vss}
C {lab_pin.sym} 220 1590 0 0 {name=l955 lab=first_p}
C {pfet.sym} 0 1790 0 0 {name=NP3_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1760 0 1 {name=l956 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l957 lab=clkb}
C {lab_pin.sym} 20 1790 0 1 {name=l958 lab=vdd}
C {lab_pin.sym} -20 1790 0 0 {name=l959 lab=second_p}
C {pfet.sym} 120 1790 0 0 {name=NP3_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 1760 0 1 {name=l960 lab=vdd}
C {lab_pin.sym} 140 1820 0 1 {name=l961 lab=clkb}
C {lab_pin.sym} 140 1790 0 1 {name=l962 lab=vdd}
C {lab_pin.sym} 100 1790 0 0 {name=l963 lab=second_p}
C {pfet.sym} 240 1790 0 0 {name=NP3_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 1760 0 1 {name=l964 lab=vdd}
C {lab_pin.sym} 260 1820 0 1 {name=l965 lab=clkb}
C {lab_pin.sym} 260 1790 0 1 {name=l966 lab=vdd}
C {lab_pin.sym} 220 1790 0 0 {name=l967 lab=second_p}
C {pfet.sym} 360 1790 0 0 {name=NP3_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 380 1760 0 1 {name=l968 lab=vdd}
C {lab_pin.sym} 380 1820 0 1 {name=l969 lab=clkb}
C {lab_pin.sym} 380 1790 0 1 {name=l970 lab=vdd}
C {lab_pin.sym} 340 1790 0 0 {name=l971 lab=second_p}
C {pfet.sym} 480 1790 0 0 {name=NP3_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 1760 0 1 {name=l972 lab=vdd}
C {lab_pin.sym} 500 1820 0 1 {name=l973 lab=clkb}
C {lab_pin.sym} 500 1790 0 1 {name=l974 lab=vdd}
C {lab_pin.sym} 460 1790 0 0 {name=l975 lab=second_p}
C {nfet.sym} 0 1990 0 0 {name=NN3_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1960 0 1 {name=l976 lab=clkb}
C {lab_pin.sym} 20 2020 0 1 {name=l977 lab=vss}
C {lab_pin.sym} 20 1990 0 1 {name=l978 lab=vss}
C {lab_pin.sym} -20 1990 0 0 {name=l979 lab=second_p}
C {nfet.sym} 120 1990 0 0 {name=NN3_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 1960 0 1 {name=l980 lab=clkb}
C {lab_pin.sym} 140 2020 0 1 {name=l981 lab=vss}
C {lab_pin.sym} 140 1990 0 1 {name=l982 lab=vss}
C {lab_pin.sym} 100 1990 0 0 {name=l983 lab=second_p}
C {nfet.sym} 240 1990 0 0 {name=NN3_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 1960 0 1 {name=l984 lab=clkb}
C {lab_pin.sym} 260 2020 0 1 {name=l985 lab=vss}
C {lab_pin.sym} 260 1990 0 1 {name=l986 lab=vss}
C {lab_pin.sym} 220 1990 0 0 {name=l987 lab=second_p}
C {nfet.sym} 360 1990 0 0 {name=NN3_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 1960 0 1 {name=l988 lab=clkb}
C {lab_pin.sym} 380 2020 0 1 {name=l989 lab=vss}
C {lab_pin.sym} 380 1990 0 1 {name=l990 lab=vss}
C {lab_pin.sym} 340 1990 0 0 {name=l991 lab=second_p}
C {nfet.sym} 480 1990 0 0 {name=NN3_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 1960 0 1 {name=l992 lab=clkb}
C {lab_pin.sym} 500 2020 0 1 {name=l993 lab=vss}
C {lab_pin.sym} 500 1990 0 1 {name=l994 lab=vss}
C {lab_pin.sym} 460 1990 0 0 {name=l995 lab=second_p}
C {pfet.sym} 0 2190 0 0 {name=NP4_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2160 0 1 {name=l996 lab=vdd}
C {lab_pin.sym} 20 2220 0 1 {name=l997 lab=first_n}
C {lab_pin.sym} 20 2190 0 1 {name=l998 lab=vdd}
C {lab_pin.sym} -20 2190 0 0 {name=l999 lab=coupled_n}
C {pfet.sym} 120 2190 0 0 {name=NP4_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 2160 0 1 {name=l1000 lab=vdd}
C {lab_pin.sym} 140 2220 0 1 {name=l1001 lab=first_n}
C {lab_pin.sym} 140 2190 0 1 {name=l1002 lab=vdd}
C {lab_pin.sym} 100 2190 0 0 {name=l1003 lab=coupled_n}
C {nfet.sym} 0 2390 0 0 {name=NN4_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2360 0 1 {name=l1004 lab=first_n}
C {lab_pin.sym} 20 2420 0 1 {name=l1005 lab=vss}
C {lab_pin.sym} 20 2390 0 1 {name=l1006 lab=vss}
C {lab_pin.sym} -20 2390 0 0 {name=l1007 lab=coupled_n}
C {nfet.sym} 120 2390 0 0 {name=NN4_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 2360 0 1 {name=l1008 lab=first_n}
C {lab_pin.sym} 140 2420 0 1 {name=l1009 lab=vss}
C {lab_pin.sym} 140 2390 0 1 {name=l1010 lab=vss}
C {lab_pin.sym} 100 2390 0 0 {name=l1011 lab=coupled_n}
C {nfet.sym} 240 2390 0 0 {name=NN4_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 2360 0 1 {name=l1012 lab=first_n}
C {lab_pin.sym} 260 2420 0 1 {name=l1013 lab=vss}
C {lab_pin.sym} 260 2390 0 1 {name=l1014 lab=vss}
C {lab_pin.sym} 220 2390 0 0 {name=l1015 lab=coupled_n}
C {nfet.sym} 360 2390 0 0 {name=NN4_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 2360 0 1 {name=l1016 lab=first_n}
C {lab_pin.sym} 380 2420 0 1 {name=l1017 lab=vss}
C {lab_pin.sym} 380 2390 0 1 {name=l1018 lab=vss}
C {lab_pin.sym} 340 2390 0 0 {name=l1019 lab=coupled_n}
C {nfet.sym} 480 2390 0 0 {name=NN4_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 2360 0 1 {name=l1020 lab=first_n}
C {lab_pin.sym} 500 2420 0 1 {name=l1021 lab=vss}
C {lab_pin.sym} 500 2390 0 1 {name=l1022 lab=vss}
C {lab_pin.sym} 460 2390 0 0 {name=l1023 lab=coupled_n}
C {pfet.sym} 0 2590 0 0 {name=NP5_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2560 0 1 {name=l1024 lab=vdd}
C {lab_pin.sym} 20 2620 0 1 {name=l1025 lab=second_n}
C {lab_pin.sym} 20 2590 0 1 {name=l1026 lab=vdd}
C {lab_pin.sym} -20 2590 0 0 {name=l1027 lab=first_n}
C {pfet.sym} 120 2590 0 0 {name=NP5_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 2560 0 1 {name=l1028 lab=vdd}
C {lab_pin.sym} 140 2620 0 1 {name=l1029 lab=second_n}
C {lab_pin.sym} 140 2590 0 1 {name=l1030 lab=vdd}
C {lab_pin.sym} 100 2590 0 0 {name=l1031 lab=first_n}
C {pfet.sym} 240 2590 0 0 {name=NP5_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 2560 0 1 {name=l1032 lab=vdd}
C {lab_pin.sym} 260 2620 0 1 {name=l1033 lab=second_n}
C {lab_pin.sym} 260 2590 0 1 {name=l1034 lab=vdd}
C {lab_pin.sym} 220 2590 0 0 {name=l1035 lab=first_n}
C {nfet.sym} 0 2790 0 0 {name=NN5_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 2760 0 1 {name=l1040 lab=second_n}
C {lab_pin.sym} 20 2820 0 1 {name=l1041 lab=vss}
C {lab_pin.sym} 20 2790 0 1 {name=l1042 lab=vss}
C {lab_pin.sym} -20 2790 0 0 {name=l1043 lab=first_n}
C {nfet.sym} 120 2790 0 0 {name=NN5_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 2760 0 1 {name=l1044 lab=second_n}
C {lab_pin.sym} 140 2820 0 1 {name=l1045 lab=vss}
C {lab_pin.sym} 140 2790 0 1 {name=l1046 lab=vss}
C {lab_pin.sym} 100 2790 0 0 {name=l1047 lab=first_n}
C {nfet.sym} 240 2790 0 0 {name=NN5_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 2760 0 1 {name=l1048 lab=second_n}
C {lab_pin.sym} 260 2820 0 1 {name=l1049 lab=vss}
C {lab_pin.sym} 260 2790 0 1 {name=l1050 lab=vss}
C {lab_pin.sym} 220 2790 0 0 {name=l1051 lab=first_n}
C {pfet.sym} 0 2990 0 0 {name=NP6_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 2960 0 1 {name=l1052 lab=vdd}
C {lab_pin.sym} 20 3020 0 1 {name=l1053 lab=clk}
C {lab_pin.sym} 20 2990 0 1 {name=l1054 lab=vdd}
C {lab_pin.sym} -20 2990 0 0 {name=l1055 lab=second_n}
C {pfet.sym} 120 2990 0 0 {name=NP6_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 2960 0 1 {name=l1056 lab=vdd}
C {lab_pin.sym} 140 3020 0 1 {name=l1057 lab=clk}
C {lab_pin.sym} 140 2990 0 1 {name=l1058 lab=vdd}
C {lab_pin.sym} 100 2990 0 0 {name=l1059 lab=second_n}
C {pfet.sym} 240 2990 0 0 {name=NP6_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 2960 0 1 {name=l1060 lab=vdd}
C {lab_pin.sym} 260 3020 0 1 {name=l1061 lab=clk}
C {lab_pin.sym} 260 2990 0 1 {name=l1062 lab=vdd}
C {lab_pin.sym} 220 2990 0 0 {name=l1063 lab=second_n}
C {pfet.sym} 360 2990 0 0 {name=NP6_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 380 2960 0 1 {name=l1064 lab=vdd}
C {lab_pin.sym} 380 3020 0 1 {name=l1065 lab=clk}
C {lab_pin.sym} 380 2990 0 1 {name=l1066 lab=vdd}
C {lab_pin.sym} 340 2990 0 0 {name=l1067 lab=second_n}
C {pfet.sym} 480 2990 0 0 {name=NP6_6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 2960 0 1 {name=l1068 lab=vdd}
C {lab_pin.sym} 500 3020 0 1 {name=l1069 lab=clk}
C {lab_pin.sym} 500 2990 0 1 {name=l1070 lab=vdd}
C {lab_pin.sym} 460 2990 0 0 {name=l1071 lab=second_n}
C {nfet.sym} 0 3190 0 0 {name=NN6_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3160 0 1 {name=l1072 lab=clk}
C {lab_pin.sym} 20 3220 0 1 {name=l1073 lab=vss}
C {lab_pin.sym} 20 3190 0 1 {name=l1074 lab=vss}
C {lab_pin.sym} -20 3190 0 0 {name=l1075 lab=second_n}
C {nfet.sym} 120 3190 0 0 {name=NN6_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 3160 0 1 {name=l1076 lab=clk}
C {lab_pin.sym} 140 3220 0 1 {name=l1077 lab=vss}
C {lab_pin.sym} 140 3190 0 1 {name=l1078 lab=vss}
C {lab_pin.sym} 100 3190 0 0 {name=l1079 lab=second_n}
C {nfet.sym} 240 3190 0 0 {name=NN6_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 3160 0 1 {name=l1080 lab=clk}
C {lab_pin.sym} 260 3220 0 1 {name=l1081 lab=vss}
C {lab_pin.sym} 260 3190 0 1 {name=l1082 lab=vss}
C {lab_pin.sym} 220 3190 0 0 {name=l1083 lab=second_n}
C {nfet.sym} 360 3190 0 0 {name=NN6_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 3160 0 1 {name=l1084 lab=clk}
C {lab_pin.sym} 380 3220 0 1 {name=l1085 lab=vss}
C {lab_pin.sym} 380 3190 0 1 {name=l1086 lab=vss}
C {lab_pin.sym} 340 3190 0 0 {name=l1087 lab=second_n}
C {nfet.sym} 480 3190 0 0 {name=NN6_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 3160 0 1 {name=l1088 lab=clk}
C {lab_pin.sym} 500 3220 0 1 {name=l1089 lab=vss}
C {lab_pin.sym} 500 3190 0 1 {name=l1090 lab=vss}
C {lab_pin.sym} 460 3190 0 0 {name=l1091 lab=second_n}
C {pfet.sym} 0 3390 0 0 {name=NP7_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 3360 0 1 {name=l1092 lab=vdd}
C {lab_pin.sym} 20 3420 0 1 {name=l1093 lab=second_p}
C {lab_pin.sym} 20 3390 0 1 {name=l1094 lab=vdd}
C {lab_pin.sym} -20 3390 0 0 {name=l1095 lab=second_n}
C {nfet.sym} 0 3590 0 0 {name=NN7_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3560 0 1 {name=l1096 lab=second_p}
C {lab_pin.sym} 20 3620 0 1 {name=l1097 lab=vss}
C {lab_pin.sym} 20 3590 0 1 {name=l1098 lab=vss}
C {lab_pin.sym} -20 3590 0 0 {name=l1099 lab=second_n}
C {pfet.sym} 0 3790 0 0 {name=NP8_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 3760 0 1 {name=l1100 lab=vdd}
C {lab_pin.sym} 20 3820 0 1 {name=l1101 lab=second_n}
C {lab_pin.sym} 20 3790 0 1 {name=l1102 lab=vdd}
C {lab_pin.sym} -20 3790 0 0 {name=l1103 lab=second_p}
C {nfet.sym} 0 3990 0 0 {name=NN8_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 3960 0 1 {name=l1104 lab=second_n}
C {lab_pin.sym} 20 4020 0 1 {name=l1105 lab=vss}
C {lab_pin.sym} 20 3990 0 1 {name=l1106 lab=vss}
C {lab_pin.sym} -20 3990 0 0 {name=l1107 lab=second_p}
