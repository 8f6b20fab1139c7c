v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sl_driver: one column's key and mask latches and searchline drivers; no precharge phase,} -600 -400 0 0 0.3 0.3 {}
T {so a line moves only when its bit changes, and only in the low phase before a search, while the match} -600 -370 0 0 0.3 0.3 {}
T {lines are held in reset; the latches hold from the CLK rise. KMASK = 1 or PD = 1 holds SL = SLB = 0.} -600 -340 0 0 0.3 0.3 {}
T {KG and its complement KGB (from this cell) reach every column; no local clock inverter, so KG and KGB drive only the latch gates.} -600 -310 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=KG}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=KGB}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=PDB}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=KEY}
C {devices/ipin.sym} -600 120 0 0 {name=p7 lab=KMASK}
C {devices/opin.sym} -600 140 0 0 {name=p8 lab=SL}
C {devices/opin.sym} -600 160 0 0 {name=p9 lab=SLB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MKT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1008 lab=KEY}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=KG}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1010 lab=k}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VSS}
T {latch input gate, open while KG is high: minimum} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MKT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1012 lab=KEY}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=KGB}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1014 lab=k}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VDD}
T {latch input gate, open while KG is high: minimum} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MKI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1016 lab=kb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=k}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1018 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VSS}
T {key latch: minimum; KG opens it only in the low phase before a search} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MKI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1020 lab=kb}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=k}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1022 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VDD}
T {key latch: minimum; KG opens it only in the low phase before a search} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MKI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1024 lab=K_f}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=kb}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1026 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VSS}
T {latch keeper and true output: minimum} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=MKI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1028 lab=K_f}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=kb}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1030 lab=VDD}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VDD}
T {latch keeper and true output: minimum} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MKT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1032 lab=K_f}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=KGB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1034 lab=k}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VSS}
T {latch keeper gate, closed while KG is high: minimum} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MKT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1036 lab=K_f}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=KG}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1038 lab=k}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VDD}
T {latch keeper gate, closed while KG is high: minimum} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MMT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1048 lab=KMASK}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=KG}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1050 lab=m}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VSS}
T {latch input gate, open while KG is high: minimum} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MMT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1052 lab=KMASK}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=KGB}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1054 lab=m}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VDD}
T {latch input gate, open while KG is high: minimum} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MMI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1056 lab=mb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=m}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1058 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VSS}
T {mask latch: minimum} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=MMI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l1060 lab=mb}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l1061 lab=m}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l1062 lab=VDD}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l1063 lab=VDD}
T {mask latch: minimum} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MMI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1064 lab=M_f}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1065 lab=mb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1066 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1067 lab=VSS}
T {latch keeper and true output: minimum} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MMI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 1 {name=l1068 lab=M_f}
C {devices/lab_pin.sym} 880 800 0 0 {name=l1069 lab=mb}
C {devices/lab_pin.sym} 920 770 0 1 {name=l1070 lab=VDD}
C {devices/lab_pin.sym} 920 800 0 1 {name=l1071 lab=VDD}
T {latch keeper and true output: minimum} 990 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MMT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l1072 lab=M_f}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l1073 lab=KGB}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l1074 lab=m}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l1075 lab=VSS}
T {latch keeper gate, closed while KG is high: minimum} 1890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=MMT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l1076 lab=M_f}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l1077 lab=KG}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l1078 lab=m}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l1079 lab=VDD}
T {latch keeper gate, closed while KG is high: minimum} 2790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MANA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1080 lab=sln}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1081 lab=K_f}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1082 lab=A_x1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1083 lab=VSS}
T {SL = KEY and not KMASK and not PD: 0.84 series stack} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MANB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l1084 lab=A_x1}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1085 lab=mb}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l1086 lab=A_x2}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l1087 lab=VSS}
T {SL = KEY and not KMASK and not PD: 0.84 series stack} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MANC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l1088 lab=A_x2}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l1089 lab=PDB}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l1090 lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l1091 lab=VSS}
T {SL = KEY and not KMASK and not PD: 0.84 series stack} 1890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=MAPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l1092 lab=sln}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l1093 lab=K_f}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l1094 lab=VDD}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l1095 lab=VDD}
T {SL = KEY and not KMASK and not PD: 0.84 series stack} 2790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MAPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l1096 lab=sln}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1097 lab=mb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l1098 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l1099 lab=VDD}
T {SL = KEY and not KMASK and not PD: 0.84 series stack} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MAPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l1100 lab=sln}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l1101 lab=PDB}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l1102 lab=VDD}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l1103 lab=VDD}
T {SL = KEY and not KMASK and not PD: 0.84 series stack} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MA1N W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l1104 lab=SL}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l1105 lab=sln}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l1106 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l1107 lab=VSS}
T {SL driver: 17 compare gates (~15 fF) and ~8 fF of wire in < 0.2 ns; 0.64/1.26, as small as the 0.5 ns key set-up allows (less drain and gate to charge per key change)} 1890 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1200 0 0 {name=MA1P W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l1108 lab=SL}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l1109 lab=sln}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l1110 lab=VDD}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l1111 lab=VDD}
T {SL driver: 0.64/1.26} 2790 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MBNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l1112 lab=slbn}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l1113 lab=kb}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l1114 lab=B_x1}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l1115 lab=VSS}
T {SLB = not KEY and not KMASK and not PD} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MBNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l1116 lab=B_x1}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l1117 lab=mb}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l1118 lab=B_x2}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l1119 lab=VSS}
T {SLB = not KEY and not KMASK and not PD} 990 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MBNC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l1120 lab=B_x2}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l1121 lab=PDB}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l1122 lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l1123 lab=VSS}
T {SLB = not KEY and not KMASK and not PD} 1890 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1400 0 0 {name=MBPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l1124 lab=slbn}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l1125 lab=kb}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l1126 lab=VDD}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l1127 lab=VDD}
T {SLB = not KEY and not KMASK and not PD} 2790 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MBPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l1128 lab=slbn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1129 lab=mb}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l1130 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l1131 lab=VDD}
T {SLB = not KEY and not KMASK and not PD} 90 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MBPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l1132 lab=slbn}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1133 lab=PDB}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l1134 lab=VDD}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l1135 lab=VDD}
T {SLB = not KEY and not KMASK and not PD} 990 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MB1N W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l1136 lab=SLB}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l1137 lab=slbn}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l1138 lab=VSS}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l1139 lab=VSS}
T {SLB driver: as the SL driver} 1890 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1600 0 0 {name=MB1P W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l1140 lab=SLB}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l1141 lab=slbn}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l1142 lab=VDD}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l1143 lab=VDD}
T {SLB driver: as the SL driver} 2790 1580 0 0 0.2 0.2 {}
