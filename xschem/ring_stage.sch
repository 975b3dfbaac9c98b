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
T {nfin=80, four in parallel: tail near 0.35 V at 2 mA, split to average the offset} 60 -75 0 0 0.2 0.2 {}
C {pfet.sym} 0 -60 0 0 {name=NP1_1 model=pmos_lvt nfin=80}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=inp}
T {nfin=80, four in parallel: matches NP1, equal edges} 60 45 0 0 0.2 0.2 {}
C {nfet.sym} 0 60 0 0 {name=NN1_1 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=inp}
T {nfin=80, four in parallel: same as NP1} 460 -75 0 0 0.2 0.2 {}
C {pfet.sym} 400 -60 0 0 {name=NP2_1 model=pmos_lvt nfin=80}
C {lab_pin.sym} 420 -90 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 420 -60 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 380 -60 0 0 {name=l12 lab=inn}
T {nfin=80, four in parallel: same as NN1} 460 45 0 0 0.2 0.2 {}
C {nfet.sym} 400 60 0 0 {name=NN2_1 model=nmos_lvt nfin=80}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 420 90 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=l16 lab=inn}
T {nfin=80, two in parallel: half the inverter, breaks a common-mode lock} 860 -75 0 0 0.2 0.2 {}
C {pfet.sym} 800 -60 0 0 {name=NP3_1 model=pmos_lvt nfin=80}
C {lab_pin.sym} 820 -90 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 820 -60 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 780 -60 0 0 {name=l20 lab=outn}
T {nfin=80, two in parallel: half the inverter, breaks a common-mode lock} 860 45 0 0 0.2 0.2 {}
C {nfet.sym} 800 60 0 0 {name=NN3_1 model=nmos_lvt nfin=80}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 820 90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 60 0 0 {name=l24 lab=outn}
T {nfin=80, two in parallel: same as NP3} 1260 -75 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -60 0 0 {name=NP4_1 model=pmos_lvt nfin=80}
C {lab_pin.sym} 1220 -90 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 1220 -60 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1180 -60 0 0 {name=l28 lab=outp}
T {nfin=80, two in parallel: same as NN3} 1260 45 0 0 0.2 0.2 {}
C {nfet.sym} 1200 60 0 0 {name=NN4_1 model=nmos_lvt nfin=80}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1220 90 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l32 lab=outp}
T {PMOS bulk is tied to tail because the stage has no vdd pin.} 0 -260 0 0 0.25 0.25 {}
C {pfet.sym} 0 490 0 0 {name=NP1_2 model=pmos_lvt nfin=80}
C {lab_pin.sym} 20 460 0 1 {name=l900 lab=tail}
C {lab_pin.sym} 20 520 0 1 {name=l901 lab=outn}
C {lab_pin.sym} 20 490 0 1 {name=l902 lab=tail}
C {lab_pin.sym} -20 490 0 0 {name=l903 lab=inp}
C {pfet.sym} 120 490 0 0 {name=NP1_3 model=pmos_lvt nfin=80}
C {lab_pin.sym} 140 460 0 1 {name=l904 lab=tail}
C {lab_pin.sym} 140 520 0 1 {name=l905 lab=outn}
C {lab_pin.sym} 140 490 0 1 {name=l906 lab=tail}
C {lab_pin.sym} 100 490 0 0 {name=l907 lab=inp}
C {pfet.sym} 240 490 0 0 {name=NP1_4 model=pmos_lvt nfin=80}
C {lab_pin.sym} 260 460 0 1 {name=l908 lab=tail}
C {lab_pin.sym} 260 520 0 1 {name=l909 lab=outn}
C {lab_pin.sym} 260 490 0 1 {name=l910 lab=tail}
C {lab_pin.sym} 220 490 0 0 {name=l911 lab=inp}
C {nfet.sym} 0 690 0 0 {name=NN1_2 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 660 0 1 {name=l912 lab=outn}
C {lab_pin.sym} 20 720 0 1 {name=l913 lab=vss}
C {lab_pin.sym} 20 690 0 1 {name=l914 lab=vss}
C {lab_pin.sym} -20 690 0 0 {name=l915 lab=inp}
C {nfet.sym} 120 690 0 0 {name=NN1_3 model=nmos_lvt nfin=80}
C {lab_pin.sym} 140 660 0 1 {name=l916 lab=outn}
C {lab_pin.sym} 140 720 0 1 {name=l917 lab=vss}
C {lab_pin.sym} 140 690 0 1 {name=l918 lab=vss}
C {lab_pin.sym} 100 690 0 0 {name=l919 lab=inp}
C {nfet.sym} 240 690 0 0 {name=NN1_4 model=nmos_lvt nfin=80}
C {lab_pin.sym} 260 660 0 1 {name=l920 lab=outn}
C {lab_pin.sym} 260 720 0 1 {name=l921 lab=vss}
C {lab_pin.sym} 260 690 0 1 {name=l922 lab=vss}
C {lab_pin.sym} 220 690 0 0 {name=l923 lab=inp}
C {pfet.sym} 0 890 0 0 {name=NP2_2 model=pmos_lvt nfin=80}
C {lab_pin.sym} 20 860 0 1 {name=l924 lab=tail}
C {lab_pin.sym} 20 920 0 1 {name=l925 lab=outp}
C {lab_pin.sym} 20 890 0 1 {name=l926 lab=tail}
C {lab_pin.sym} -20 890 0 0 {name=l927 lab=inn}
C {pfet.sym} 120 890 0 0 {name=NP2_3 model=pmos_lvt nfin=80}
C {lab_pin.sym} 140 860 0 1 {name=l928 lab=tail}
C {lab_pin.sym} 140 920 0 1 {name=l929 lab=outp}
C {lab_pin.sym} 140 890 0 1 {name=l930 lab=tail}
C {lab_pin.sym} 100 890 0 0 {name=l931 lab=inn}
C {pfet.sym} 240 890 0 0 {name=NP2_4 model=pmos_lvt nfin=80}
C {lab_pin.sym} 260 860 0 1 {name=l932 lab=tail}
C {lab_pin.sym} 260 920 0 1 {name=l933 lab=outp}
C {lab_pin.sym} 260 890 0 1 {name=l934 lab=tail}
C {lab_pin.sym} 220 890 0 0 {name=l935 lab=inn}
C {nfet.sym} 0 1090 0 0 {name=NN2_2 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 1060 0 1 {name=l936 lab=outp}
C {lab_pin.sym} 20 1120 0 1 {name=l937 lab=vss}
C {lab_pin.sym} 20 1090 0 1 {name=l938 lab=vss}
C {lab_pin.sym} -20 1090 0 0 {name=l939 lab=inn}
C {nfet.sym} 120 1090 0 0 {name=NN2_3 model=nmos_lvt nfin=80}
C {lab_pin.sym} 140 1060 0 1 {name=l940 lab=outp}
C {lab_pin.sym} 140 1120 0 1 {name=l941 lab=vss}
C {lab_pin.sym} 140 1090 0 1 {name=l942 lab=vss}
C {lab_pin.sym} 100 1090 0 0 {name=l943 lab=inn}
C {nfet.sym} 240 1090 0 0 {name=NN2_4 model=nmos_lvt nfin=80}
C {lab_pin.sym} 260 1060 0 1 {name=l944 lab=outp}
C {lab_pin.sym} 260 1120 0 1 {name=l945 lab=vss}
C {lab_pin.sym} 260 1090 0 1 {name=l946 lab=vss}
C {lab_pin.sym} 220 1090 0 0 {name=l947 lab=inn}
C {pfet.sym} 0 1290 0 0 {name=NP3_2 model=pmos_lvt nfin=80}
C {lab_pin.sym} 20 1260 0 1 {name=l948 lab=tail}
C {lab_pin.sym} 20 1320 0 1 {name=l949 lab=outp}
C {lab_pin.sym} 20 1290 0 1 {name=l950 lab=tail}
C {lab_pin.sym} -20 1290 0 0 {name=l951 lab=outn}
C {nfet.sym} 0 1490 0 0 {name=NN3_2 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 1460 0 1 {name=l952 lab=outp}
C {lab_pin.sym} 20 1520 0 1 {name=l953 lab=vss}
C {lab_pin.sym} 20 1490 0 1 {name=l954 lab=vss}
C {lab_pin.sym} -20 1490 0 0 {name=l955 lab=outn}
C {pfet.sym} 0 1690 0 0 {name=NP4_2 model=pmos_lvt nfin=80}
C {lab_pin.sym} 20 1660 0 1 {name=l956 lab=tail}
C {lab_pin.sym} 20 1720 0 1 {name=l957 lab=outn}
C {lab_pin.sym} 20 1690 0 1 {name=l958 lab=tail}
C {lab_pin.sym} -20 1690 0 0 {name=l959 lab=outp}
C {nfet.sym} 0 1890 0 0 {name=NN4_2 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 1860 0 1 {name=l960 lab=outn}
C {lab_pin.sym} 20 1920 0 1 {name=l961 lab=vss}
C {lab_pin.sym} 20 1890 0 1 {name=l962 lab=vss}
C {lab_pin.sym} -20 1890 0 0 {name=l963 lab=outp}
