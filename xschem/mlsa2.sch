v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mlsa2: second-segment sense of one word (charge sharing, tail-switched PMOS-input latch)} -600 -400 0 0 0.3 0.3 {}
T {MLSO closes Npass; at STROBE the PMOS pair (tail switched by MLSO) regenerates ML2 against VREF;} -600 -370 0 0 0.3 0.3 {}
T {MATCH = MLSO AND (ML2 > VREF), taken at SAMPLE (just after STROBE) and held until the next search.} -600 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=MLRST}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=MLSO}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=MLSOB}
C {devices/ipin.sym} -600 120 0 0 {name=p7 lab=STROBE}
C {devices/ipin.sym} -600 140 0 0 {name=p8 lab=SAMPLE}
C {devices/iopin.sym} -600 160 0 0 {name=p9 lab=ML1}
C {devices/iopin.sym} -600 180 0 0 {name=p10 lab=ML2}
C {devices/opin.sym} -600 200 0 0 {name=p11 lab=MATCH}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPASS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1000 lab=ML1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=MLSO}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1002 lab=ML2}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VSS}
T {Npass: ~3 kOhm, shares C1 into C2 in ~0.15 ns} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MRST2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1004 lab=ML2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=MLRST}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1006 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VSS}
T {ML2 reset: minimum, clears ~40 fF in < 0.2 ns} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MTNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1008 lab=fire}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=STROBE}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1010 lab=T_x}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VSS}
T {tail switch drive: the pair fires at STROBE, and only in a word that survived segment 1} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MTNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1012 lab=T_x}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=MLSO}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1014 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VSS}
T {tail switch drive: the pair fires at STROBE, and only in a word that survived segment 1} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MTPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1016 lab=fire}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=STROBE}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1018 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VDD}
T {tail switch drive: the pair fires at STROBE, and only in a word that survived segment 1} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MTPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1020 lab=fire}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=MLSO}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1022 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VDD}
T {tail switch drive: the pair fires at STROBE, and only in a word that survived segment 1} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MTAIL W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1024 lab=cs}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=fire}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1026 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VDD}
T {switched tail: 2 um, ~150 uA for the ~0.3 ns of a decision} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1028 lab=pa}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=ML2}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1030 lab=cs}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VDD}
T {pair, ML2 side: PMOS for inputs near VREF (~0.1 V); W*L = 1 um2, 3-sigma offset ~30 mV against a >200 mV gap} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPB W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=pb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=VREF}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1034 lab=cs}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VDD}
T {pair, VREF side: matched to MPA} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MXA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1036 lab=OA}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=OB}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1038 lab=pa}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VDD}
T {latch, cross-coupled PMOS: 0.84 for a quick regeneration} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MXB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1040 lab=OB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=OA}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1042 lab=pb}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VDD}
T {latch, cross-coupled PMOS: as MXA} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1044 lab=OA}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=OB}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1046 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VSS}
T {latch, cross-coupled NMOS: minimum} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1048 lab=OB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=OA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1050 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VSS}
T {latch, cross-coupled NMOS: minimum} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MRA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1052 lab=OA}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=fire}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1054 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VSS}
T {reset while not firing: minimum} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1056 lab=OB}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=fire}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1058 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VSS}
T {reset while not firing: minimum} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MRPA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l1060 lab=pa}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l1061 lab=fire}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l1062 lab=VSS}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l1063 lab=VSS}
T {reset of the pair's drain: no memory of the last decision} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MRPB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1064 lab=pb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1065 lab=fire}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1066 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1067 lab=VSS}
T {reset of the pair's drain} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MCN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l1068 lab=OBB}
C {devices/lab_pin.sym} 880 800 0 0 {name=l1069 lab=OB}
C {devices/lab_pin.sym} 920 830 0 1 {name=l1070 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l1071 lab=VSS}
T {OB buffer: minimum; OB high means ML2 > VREF} 990 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MCP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l1072 lab=OBB}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l1073 lab=OB}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l1074 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l1075 lab=VDD}
T {OB buffer: minimum; OB high means ML2 > VREF} 1890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=MDNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l1076 lab=DM}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l1077 lab=MLSOB}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l1078 lab=VSS}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l1079 lab=VSS}
T {DM = MLSO AND (ML2 > VREF) (design review R1): minimum} 2790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MDNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1080 lab=DM}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1081 lab=OBB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1082 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1083 lab=VSS}
T {DM = MLSO AND (ML2 > VREF) (design review R1): minimum} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MDPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l1084 lab=D_x}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1085 lab=MLSOB}
C {devices/lab_pin.sym} 920 970 0 1 {name=l1086 lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l1087 lab=VDD}
T {DM = MLSO AND (ML2 > VREF) (design review R1): minimum} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MDPB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l1088 lab=DM}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l1089 lab=OBB}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l1090 lab=D_x}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l1091 lab=VDD}
T {DM = MLSO AND (ML2 > VREF) (design review R1): minimum} 1890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MFC1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l1092 lab=F_cb}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l1093 lab=SAMPLE}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l1094 lab=VSS}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l1095 lab=VSS}
T {local clock inverter: minimum} 2790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MFC1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l1096 lab=F_cb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1097 lab=SAMPLE}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l1098 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l1099 lab=VDD}
T {local clock inverter: minimum} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MFC2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l1100 lab=F_ci}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l1101 lab=F_cb}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l1102 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l1103 lab=VSS}
T {local clock inverter: minimum} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MFC2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l1104 lab=F_ci}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l1105 lab=F_cb}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l1106 lab=VDD}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l1107 lab=VDD}
T {local clock inverter: minimum} 1890 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=MFT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l1108 lab=DM}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l1109 lab=F_cb}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l1110 lab=F_m}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l1111 lab=VSS}
T {master input gate, open while the clock is low: minimum} 2790 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MFT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l1112 lab=DM}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l1113 lab=F_ci}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l1114 lab=F_m}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l1115 lab=VDD}
T {master input gate, open while the clock is low: minimum} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MFI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l1116 lab=F_mb}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l1117 lab=F_m}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l1118 lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l1119 lab=VSS}
T {MATCH flop: minimum; SAMPLE comes after the latch has regenerated} 990 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MFI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l1120 lab=F_mb}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l1121 lab=F_m}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l1122 lab=VDD}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l1123 lab=VDD}
T {MATCH flop: minimum; SAMPLE comes after the latch has regenerated} 1890 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=MFI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l1124 lab=F_mf}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l1125 lab=F_mb}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l1126 lab=VSS}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l1127 lab=VSS}
T {master keeper: minimum} 2790 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MFI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l1128 lab=F_mf}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1129 lab=F_mb}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l1130 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l1131 lab=VDD}
T {master keeper: minimum} 90 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MFT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l1132 lab=F_mf}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1133 lab=F_ci}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l1134 lab=F_m}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l1135 lab=VSS}
T {master keeper gate, closed while the clock is low: minimum} 990 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MFT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l1136 lab=F_mf}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l1137 lab=F_cb}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l1138 lab=F_m}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l1139 lab=VDD}
T {master keeper gate, closed while the clock is low: minimum} 1890 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1600 0 0 {name=MFT3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l1140 lab=F_mb}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l1141 lab=F_ci}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l1142 lab=F_s}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l1143 lab=VSS}
T {slave input gate, open while the clock is high: minimum} 2790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MFT3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l1144 lab=F_mb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l1145 lab=F_cb}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l1146 lab=F_s}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l1147 lab=VDD}
T {slave input gate, open while the clock is high: minimum} 90 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MFI3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l1148 lab=MQ}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l1149 lab=F_s}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l1150 lab=VSS}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l1151 lab=VSS}
T {slave output: minimum, drives the next gate only} 990 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=MFI3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l1152 lab=MQ}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l1153 lab=F_s}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l1154 lab=VDD}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l1155 lab=VDD}
T {slave output: minimum, drives the next gate only} 1890 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1800 0 0 {name=MFI4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1770 0 1 {name=l1156 lab=F_sf}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l1157 lab=MQ}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l1158 lab=VSS}
C {devices/lab_pin.sym} 2720 1800 0 1 {name=l1159 lab=VSS}
T {slave keeper: minimum} 2790 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MFI4P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l1160 lab=F_sf}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l1161 lab=MQ}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l1162 lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l1163 lab=VDD}
T {slave keeper: minimum} 90 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MFT4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l1164 lab=F_sf}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l1165 lab=F_cb}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l1166 lab=F_s}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l1167 lab=VSS}
T {slave keeper gate, closed while the clock is high: minimum} 990 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MFT4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l1168 lab=F_sf}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l1169 lab=F_ci}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l1170 lab=F_s}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l1171 lab=VDD}
T {slave keeper gate, closed while the clock is high: minimum} 1890 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2000 0 0 {name=MON W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1970 0 1 {name=l1172 lab=MATCH}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l1173 lab=F_s}
C {devices/lab_pin.sym} 2720 2030 0 1 {name=l1174 lab=VSS}
C {devices/lab_pin.sym} 2720 2000 0 1 {name=l1175 lab=VSS}
T {MATCH output: drives ~10 fF and a gate} 2790 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MOP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l1176 lab=MATCH}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l1177 lab=F_s}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l1178 lab=VDD}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l1179 lab=VDD}
T {MATCH output: drives ~10 fF and a gate} 90 2180 0 0 0.2 0.2 {}
