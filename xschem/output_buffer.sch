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
T {nfin=1, two in parallel: light load on the multiplexer node, split for matching} 60 -45 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NPB1_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=stage1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=1, two in parallel: light load on the multiplexer node, split for matching} 60 75 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=NNB1_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {nfin=1, five in parallel: taper of about 2.5} 460 -45 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NPB2_1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=stage2}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {nfin=1, five in parallel: taper of about 2.5} 460 75 0 0 0.2 0.2 {}
C {nfet.sym} 400 120 0 0 {name=NNB2_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 420 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=vss}
T {nfin=2, six in parallel: taper of about 2.5} 860 -45 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=NPB3_1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=stage3}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
T {nfin=2, six in parallel: taper of about 2.5} 860 75 0 0 0.2 0.2 {}
C {nfet.sym} 800 120 0 0 {name=NNB3_1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 90 0 1 {name=l21 lab=stage3}
C {lab_pin.sym} 780 120 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 820 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l24 lab=vss}
T {nfin=2, 21 in parallel: 14 fins over the nmos, centres the duty over corners} 1260 -45 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NPB4_1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {nfin=2, 14 in parallel: 20 fF load, edges of about 15 ps at tt} 1260 75 0 0 0.2 0.2 {}
C {nfet.sym} 1200 120 0 0 {name=NNB4_1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 90 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1180 120 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 1220 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l32 lab=vss}
C {pfet.sym} 0 550 0 0 {name=NPB1_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 520 0 1 {name=l900 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l901 lab=in}
C {lab_pin.sym} 20 580 0 1 {name=l902 lab=stage1}
C {lab_pin.sym} 20 550 0 1 {name=l903 lab=vdd}
C {nfet.sym} 0 750 0 0 {name=NNB1_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 720 0 1 {name=l904 lab=stage1}
C {lab_pin.sym} -20 750 0 0 {name=l905 lab=in}
C {lab_pin.sym} 20 780 0 1 {name=l906 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l907 lab=vss}
C {pfet.sym} 0 950 0 0 {name=NPB2_2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 920 0 1 {name=l908 lab=vdd}
C {lab_pin.sym} -20 950 0 0 {name=l909 lab=stage1}
C {lab_pin.sym} 20 980 0 1 {name=l910 lab=stage2}
C {lab_pin.sym} 20 950 0 1 {name=l911 lab=vdd}
C {pfet.sym} 120 950 0 0 {name=NPB2_3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 920 0 1 {name=l912 lab=vdd}
C {lab_pin.sym} 100 950 0 0 {name=l913 lab=stage1}
C {lab_pin.sym} 140 980 0 1 {name=l914 lab=stage2}
C {lab_pin.sym} 140 950 0 1 {name=l915 lab=vdd}
C {pfet.sym} 240 950 0 0 {name=NPB2_4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 260 920 0 1 {name=l916 lab=vdd}
C {lab_pin.sym} 220 950 0 0 {name=l917 lab=stage1}
C {lab_pin.sym} 260 980 0 1 {name=l918 lab=stage2}
C {lab_pin.sym} 260 950 0 1 {name=l919 lab=vdd}
C {pfet.sym} 360 950 0 0 {name=NPB2_5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 380 920 0 1 {name=l920 lab=vdd}
C {lab_pin.sym} 340 950 0 0 {name=l921 lab=stage1}
C {lab_pin.sym} 380 980 0 1 {name=l922 lab=stage2}
C {lab_pin.sym} 380 950 0 1 {name=l923 lab=vdd}
C {nfet.sym} 0 1150 0 0 {name=NNB2_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1120 0 1 {name=l924 lab=stage2}
C {lab_pin.sym} -20 1150 0 0 {name=l925 lab=stage1}
C {lab_pin.sym} 20 1180 0 1 {name=l926 lab=vss}
C {lab_pin.sym} 20 1150 0 1 {name=l927 lab=vss}
C {nfet.sym} 120 1150 0 0 {name=NNB2_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 1120 0 1 {name=l928 lab=stage2}
C {lab_pin.sym} 100 1150 0 0 {name=l929 lab=stage1}
C {lab_pin.sym} 140 1180 0 1 {name=l930 lab=vss}
C {lab_pin.sym} 140 1150 0 1 {name=l931 lab=vss}
C {nfet.sym} 240 1150 0 0 {name=NNB2_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 260 1120 0 1 {name=l932 lab=stage2}
C {lab_pin.sym} 220 1150 0 0 {name=l933 lab=stage1}
C {lab_pin.sym} 260 1180 0 1 {name=l934 lab=vss}
C {lab_pin.sym} 260 1150 0 1 {name=l935 lab=vss}
C {nfet.sym} 360 1150 0 0 {name=NNB2_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 1120 0 1 {name=l936 lab=stage2}
C {lab_pin.sym} 340 1150 0 0 {name=l937 lab=stage1}
C {lab_pin.sym} 380 1180 0 1 {name=l938 lab=vss}
C {lab_pin.sym} 380 1150 0 1 {name=l939 lab=vss}
C {pfet.sym} 0 1350 0 0 {name=NPB3_2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1320 0 1 {name=l940 lab=vdd}
C {lab_pin.sym} -20 1350 0 0 {name=l941 lab=stage2}
C {lab_pin.sym} 20 1380 0 1 {name=l942 lab=stage3}
C {lab_pin.sym} 20 1350 0 1 {name=l943 lab=vdd}
C {pfet.sym} 120 1350 0 0 {name=NPB3_3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 140 1320 0 1 {name=l944 lab=vdd}
C {lab_pin.sym} 100 1350 0 0 {name=l945 lab=stage2}
C {lab_pin.sym} 140 1380 0 1 {name=l946 lab=stage3}
C {lab_pin.sym} 140 1350 0 1 {name=l947 lab=vdd}
C {pfet.sym} 240 1350 0 0 {name=NPB3_4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 1320 0 1 {name=l948 lab=vdd}
C {lab_pin.sym} 220 1350 0 0 {name=l949 lab=stage2}
C {lab_pin.sym} 260 1380 0 1 {name=l950 lab=stage3}
C {lab_pin.sym} 260 1350 0 1 {name=l951 lab=vdd}
C {pfet.sym} 360 1350 0 0 {name=NPB3_5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 380 1320 0 1 {name=l952 lab=vdd}
C {lab_pin.sym} 340 1350 0 0 {name=l953 lab=stage2}
C {lab_pin.sym} 380 1380 0 1 {name=l954 lab=stage3}
C {lab_pin.sym} 380 1350 0 1 {name=l955 lab=vdd}
C {pfet.sym} 480 1350 0 0 {name=NPB3_6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 1320 0 1 {name=l956 lab=vdd}
C {lab_pin.sym} 460 1350 0 0 {name=l957 lab=stage2}
C {lab_pin.sym} 500 1380 0 1 {name=l958 lab=stage3}
C {lab_pin.sym} 500 1350 0 1 {name=l959 lab=vdd}
C {nfet.sym} 0 1550 0 0 {name=NNB3_2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1520 0 1 {name=l960 lab=stage3}
C {lab_pin.sym} -20 1550 0 0 {name=l961 lab=stage2}
C {lab_pin.sym} 20 1580 0 1 {name=l962 lab=vss}
C {lab_pin.sym} 20 1550 0 1 {name=l963 lab=vss}
C {nfet.sym} 120 1550 0 0 {name=NNB3_3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 140 1520 0 1 {name=l964 lab=stage3}
C {lab_pin.sym} 100 1550 0 0 {name=l965 lab=stage2}
C {lab_pin.sym} 140 1580 0 1 {name=l966 lab=vss}
C {lab_pin.sym} 140 1550 0 1 {name=l967 lab=vss}
C {nfet.sym} 240 1550 0 0 {name=NNB3_4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 1520 0 1 {name=l968 lab=stage3}
C {lab_pin.sym} 220 1550 0 0 {name=l969 lab=stage2}
C {lab_pin.sym} 260 1580 0 1 {name=l970 lab=vss}
C {lab_pin.sym} 260 1550 0 1 {name=l971 lab=vss}
C {nfet.sym} 360 1550 0 0 {name=NNB3_5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 380 1520 0 1 {name=l972 lab=stage3}
C {lab_pin.sym} 340 1550 0 0 {name=l973 lab=stage2}
C {lab_pin.sym} 380 1580 0 1 {name=l974 lab=vss}
C {lab_pin.sym} 380 1550 0 1 {name=l975 lab=vss}
C {nfet.sym} 480 1550 0 0 {name=NNB3_6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 1520 0 1 {name=l976 lab=stage3}
C {lab_pin.sym} 460 1550 0 0 {name=l977 lab=stage2}
C {lab_pin.sym} 500 1580 0 1 {name=l978 lab=vss}
C {lab_pin.sym} 500 1550 0 1 {name=l979 lab=vss}
C {pfet.sym} 0 1750 0 0 {name=NPB4_2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 1720 0 1 {name=l980 lab=vdd}
C {lab_pin.sym} -20 1750 0 0 {name=l981 lab=stage3}
C {lab_pin.sym} 20 1780 0 1 {name=l982 lab=out}
C {lab_pin.sym} 20 1750 0 1 {name=l983 lab=vdd}
C {pfet.sym} 120 1750 0 0 {name=NPB4_3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 140 1720 0 1 {name=l984 lab=vdd}
C {lab_pin.sym} 100 1750 0 0 {name=l985 lab=stage3}
C {lab_pin.sym} 140 1780 0 1 {name=l986 lab=out}
C {lab_pin.sym} 140 1750 0 1 {name=l987 lab=vdd}
C {pfet.sym} 240 1750 0 0 {name=NPB4_4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 1720 0 1 {name=l988 lab=vdd}
C {lab_pin.sym} 220 1750 0 0 {name=l989 lab=stage3}
C {lab_pin.sym} 260 1780 0 1 {name=l990 lab=out}
C {lab_pin.sym} 260 1750 0 1 {name=l991 lab=vdd}
C {pfet.sym} 360 1750 0 0 {name=NPB4_5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 380 1720 0 1 {name=l992 lab=vdd}
C {lab_pin.sym} 340 1750 0 0 {name=l993 lab=stage3}
C {lab_pin.sym} 380 1780 0 1 {name=l994 lab=out}
C {lab_pin.sym} 380 1750 0 1 {name=l995 lab=vdd}
C {pfet.sym} 480 1750 0 0 {name=NPB4_6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 500 1720 0 1 {name=l996 lab=vdd}
C {lab_pin.sym} 460 1750 0 0 {name=l997 lab=stage3}
C {lab_pin.sym} 500 1780 0 1 {name=l998 lab=out}
C {lab_pin.sym} 500 1750 0 1 {name=l999 lab=vdd}
C {pfet.sym} 600 1750 0 0 {name=NPB4_7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 1720 0 1 {name=l1000 lab=vdd}
C {lab_pin.sym} 580 1750 0 0 {name=l1001 lab=stage3}
C {lab_pin.sym} 620 1780 0 1 {name=l1002 lab=out}
C {lab_pin.sym} 620 1750 0 1 {name=l1003 lab=vdd}
C {pfet.sym} 720 1750 0 0 {name=NPB4_8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 1720 0 1 {name=l1004 lab=vdd}
C {lab_pin.sym} 700 1750 0 0 {name=l1005 lab=stage3}
C {lab_pin.sym} 740 1780 0 1 {name=l1006 lab=out}
C {lab_pin.sym} 740 1750 0 1 {name=l1007 lab=vdd}
C {pfet.sym} 840 1750 0 0 {name=NPB4_9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 860 1720 0 1 {name=l1008 lab=vdd}
C {lab_pin.sym} 820 1750 0 0 {name=l1009 lab=stage3}
C {lab_pin.sym} 860 1780 0 1 {name=l1010 lab=out}
C {lab_pin.sym} 860 1750 0 1 {name=l1011 lab=vdd}
C {pfet.sym} 960 1750 0 0 {name=NPB4_10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 1720 0 1 {name=l1012 lab=vdd}
C {lab_pin.sym} 940 1750 0 0 {name=l1013 lab=stage3}
C {lab_pin.sym} 980 1780 0 1 {name=l1014 lab=out}
C {lab_pin.sym} 980 1750 0 1 {name=l1015 lab=vdd}
C {pfet.sym} 1080 1750 0 0 {name=NPB4_11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1100 1720 0 1 {name=l1016 lab=vdd}
C {lab_pin.sym} 1060 1750 0 0 {name=l1017 lab=stage3}
C {lab_pin.sym} 1100 1780 0 1 {name=l1018 lab=out}
C {lab_pin.sym} 1100 1750 0 1 {name=l1019 lab=vdd}
C {pfet.sym} 1200 1750 0 0 {name=NPB4_12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 1720 0 1 {name=l1020 lab=vdd}
C {lab_pin.sym} 1180 1750 0 0 {name=l1021 lab=stage3}
C {lab_pin.sym} 1220 1780 0 1 {name=l1022 lab=out}
C {lab_pin.sym} 1220 1750 0 1 {name=l1023 lab=vdd}
C {pfet.sym} 1320 1750 0 0 {name=NPB4_13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1340 1720 0 1 {name=l1024 lab=vdd}
C {lab_pin.sym} 1300 1750 0 0 {name=l1025 lab=stage3}
C {lab_pin.sym} 1340 1780 0 1 {name=l1026 lab=out}
C {lab_pin.sym} 1340 1750 0 1 {name=l1027 lab=vdd}
C {pfet.sym} 1440 1750 0 0 {name=NPB4_14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1460 1720 0 1 {name=l1028 lab=vdd}
C {lab_pin.sym} 1420 1750 0 0 {name=l1029 lab=stage3}
C {lab_pin.sym} 1460 1780 0 1 {name=l1030 lab=out}
C {lab_pin.sym} 1460 1750 0 1 {name=l1031 lab=vdd}
C {pfet.sym} 1560 1750 0 0 {name=NPB4_15 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 1720 0 1 {name=l1032 lab=vdd}
C {lab_pin.sym} 1540 1750 0 0 {name=l1033 lab=stage3}
C {lab_pin.sym} 1580 1780 0 1 {name=l1034 lab=out}
C {lab_pin.sym} 1580 1750 0 1 {name=l1035 lab=vdd}
C {pfet.sym} 1680 1750 0 0 {name=NPB4_16 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1700 1720 0 1 {name=l1036 lab=vdd}
C {lab_pin.sym} 1660 1750 0 0 {name=l1037 lab=stage3}
C {lab_pin.sym} 1700 1780 0 1 {name=l1038 lab=out}
C {lab_pin.sym} 1700 1750 0 1 {name=l1039 lab=vdd}
C {pfet.sym} 1800 1750 0 0 {name=NPB4_17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1820 1720 0 1 {name=l1040 lab=vdd}
C {lab_pin.sym} 1780 1750 0 0 {name=l1041 lab=stage3}
C {lab_pin.sym} 1820 1780 0 1 {name=l1042 lab=out}
C {lab_pin.sym} 1820 1750 0 1 {name=l1043 lab=vdd}
C {nfet.sym} 0 1950 0 0 {name=NNB4_2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1920 0 1 {name=l1044 lab=out}
C {lab_pin.sym} -20 1950 0 0 {name=l1045 lab=stage3}
C {lab_pin.sym} 20 1980 0 1 {name=l1046 lab=vss}
C {lab_pin.sym} 20 1950 0 1 {name=l1047 lab=vss}
C {nfet.sym} 120 1950 0 0 {name=NNB4_3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 140 1920 0 1 {name=l1048 lab=out}
C {lab_pin.sym} 100 1950 0 0 {name=l1049 lab=stage3}
C {lab_pin.sym} 140 1980 0 1 {name=l1050 lab=vss}
C {lab_pin.sym} 140 1950 0 1 {name=l1051 lab=vss}
C {nfet.sym} 240 1950 0 0 {name=NNB4_4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 1920 0 1 {name=l1052 lab=out}
C {lab_pin.sym} 220 1950 0 0 {name=l1053 lab=stage3}
C {lab_pin.sym} 260 1980 0 1 {name=l1054 lab=vss}
C {lab_pin.sym} 260 1950 0 1 {name=l1055 lab=vss}
C {nfet.sym} 360 1950 0 0 {name=NNB4_5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 380 1920 0 1 {name=l1056 lab=out}
C {lab_pin.sym} 340 1950 0 0 {name=l1057 lab=stage3}
C {lab_pin.sym} 380 1980 0 1 {name=l1058 lab=vss}
C {lab_pin.sym} 380 1950 0 1 {name=l1059 lab=vss}
C {nfet.sym} 480 1950 0 0 {name=NNB4_6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 500 1920 0 1 {name=l1060 lab=out}
C {lab_pin.sym} 460 1950 0 0 {name=l1061 lab=stage3}
C {lab_pin.sym} 500 1980 0 1 {name=l1062 lab=vss}
C {lab_pin.sym} 500 1950 0 1 {name=l1063 lab=vss}
C {nfet.sym} 600 1950 0 0 {name=NNB4_7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 1920 0 1 {name=l1064 lab=out}
C {lab_pin.sym} 580 1950 0 0 {name=l1065 lab=stage3}
C {lab_pin.sym} 620 1980 0 1 {name=l1066 lab=vss}
C {lab_pin.sym} 620 1950 0 1 {name=l1067 lab=vss}
C {nfet.sym} 720 1950 0 0 {name=NNB4_8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 1920 0 1 {name=l1068 lab=out}
C {lab_pin.sym} 700 1950 0 0 {name=l1069 lab=stage3}
C {lab_pin.sym} 740 1980 0 1 {name=l1070 lab=vss}
C {lab_pin.sym} 740 1950 0 1 {name=l1071 lab=vss}
C {nfet.sym} 840 1950 0 0 {name=NNB4_9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 860 1920 0 1 {name=l1072 lab=out}
C {lab_pin.sym} 820 1950 0 0 {name=l1073 lab=stage3}
C {lab_pin.sym} 860 1980 0 1 {name=l1074 lab=vss}
C {lab_pin.sym} 860 1950 0 1 {name=l1075 lab=vss}
C {nfet.sym} 960 1950 0 0 {name=NNB4_10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 1920 0 1 {name=l1076 lab=out}
C {lab_pin.sym} 940 1950 0 0 {name=l1077 lab=stage3}
C {lab_pin.sym} 980 1980 0 1 {name=l1078 lab=vss}
C {lab_pin.sym} 980 1950 0 1 {name=l1079 lab=vss}
C {nfet.sym} 1080 1950 0 0 {name=NNB4_11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1100 1920 0 1 {name=l1080 lab=out}
C {lab_pin.sym} 1060 1950 0 0 {name=l1081 lab=stage3}
C {lab_pin.sym} 1100 1980 0 1 {name=l1082 lab=vss}
C {lab_pin.sym} 1100 1950 0 1 {name=l1083 lab=vss}
C {nfet.sym} 1200 1950 0 0 {name=NNB4_12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1220 1920 0 1 {name=l1084 lab=out}
C {lab_pin.sym} 1180 1950 0 0 {name=l1085 lab=stage3}
C {lab_pin.sym} 1220 1980 0 1 {name=l1086 lab=vss}
C {lab_pin.sym} 1220 1950 0 1 {name=l1087 lab=vss}
C {nfet.sym} 1320 1950 0 0 {name=NNB4_13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1340 1920 0 1 {name=l1088 lab=out}
C {lab_pin.sym} 1300 1950 0 0 {name=l1089 lab=stage3}
C {lab_pin.sym} 1340 1980 0 1 {name=l1090 lab=vss}
C {lab_pin.sym} 1340 1950 0 1 {name=l1091 lab=vss}
C {nfet.sym} 1440 1950 0 0 {name=NNB4_14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1460 1920 0 1 {name=l1092 lab=out}
C {lab_pin.sym} 1420 1950 0 0 {name=l1093 lab=stage3}
C {lab_pin.sym} 1460 1980 0 1 {name=l1094 lab=vss}
C {lab_pin.sym} 1460 1950 0 1 {name=l1095 lab=vss}
C {pfet.sym} 1920 1750 0 0 {name=NPB4_18 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1940 1720 0 1 {name=l1500 lab=vdd}
C {lab_pin.sym} 1900 1750 0 0 {name=l1501 lab=stage3}
C {lab_pin.sym} 1940 1780 0 1 {name=l1502 lab=out}
C {lab_pin.sym} 1940 1750 0 1 {name=l1503 lab=vdd}
C {pfet.sym} 2040 1750 0 0 {name=NPB4_19 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2060 1720 0 1 {name=l1504 lab=vdd}
C {lab_pin.sym} 2020 1750 0 0 {name=l1505 lab=stage3}
C {lab_pin.sym} 2060 1780 0 1 {name=l1506 lab=out}
C {lab_pin.sym} 2060 1750 0 1 {name=l1507 lab=vdd}
C {pfet.sym} 2160 1750 0 0 {name=NPB4_20 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2180 1720 0 1 {name=l1508 lab=vdd}
C {lab_pin.sym} 2140 1750 0 0 {name=l1509 lab=stage3}
C {lab_pin.sym} 2180 1780 0 1 {name=l1510 lab=out}
C {lab_pin.sym} 2180 1750 0 1 {name=l1511 lab=vdd}
C {pfet.sym} 2280 1750 0 0 {name=NPB4_21 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2300 1720 0 1 {name=l1512 lab=vdd}
C {lab_pin.sym} 2260 1750 0 0 {name=l1513 lab=stage3}
C {lab_pin.sym} 2300 1780 0 1 {name=l1514 lab=out}
C {lab_pin.sym} 2300 1750 0 1 {name=l1515 lab=vdd}
