v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sl_replica: a searchline that falls at every search's CLK rise through a driver like the real ones} -600 -400 0 0 0.3 0.3 {}
T {(design review R4); the real lines have moved in the low phase before, so this is the worst case:} -600 -370 0 0 0.3 0.3 {}
T {EVAL rises only once a cell-sized stack on its far end has turned off.} -600 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=CLKS}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} -600 80 0 0 {name=p5 lab=REPSL}
C {devices/opin.sym} -600 100 0 0 {name=p6 lab=EVAL}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1000 lab=cb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=CLKS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1002 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VSS}
T {clock inverter: minimum} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MC1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1004 lab=cb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=CLKS}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1006 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VDD}
T {clock inverter: minimum} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MANA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1008 lab=rn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=cb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1010 lab=A_x1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VSS}
T {as the SL NAND3, so the line falls through the same gate and driver} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MANB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1012 lab=A_x1}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=VDD}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1014 lab=A_x2}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VSS}
T {as the SL NAND3, so the line falls through the same gate and driver} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MANC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1016 lab=A_x2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=PDB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1018 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VSS}
T {as the SL NAND3, so the line falls through the same gate and driver} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MAPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1020 lab=rn}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=cb}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1022 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VDD}
T {as the SL NAND3, so the line falls through the same gate and driver} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MAPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1024 lab=rn}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=VDD}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1026 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VDD}
T {as the SL NAND3, so the line falls through the same gate and driver} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=MAPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1028 lab=rn}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=PDB}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1030 lab=VDD}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VDD}
T {as the SL NAND3, so the line falls through the same gate and driver} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MA1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1032 lab=REPSL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=rn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1034 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VSS}
T {as the SL driver} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MA1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1036 lab=REPSL}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=rn}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1038 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VDD}
T {as the SL driver} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MLD0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1040 lab=VSS}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=REPSL}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1042 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MLD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1044 lab=VSS}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=REPSL}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1046 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MLD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1048 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=REPSL}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1050 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MLD3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1052 lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=REPSL}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1054 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MLD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1056 lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=REPSL}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1058 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MLD5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l1060 lab=VSS}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l1061 lab=REPSL}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l1062 lab=VSS}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l1063 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MLD6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1064 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1065 lab=REPSL}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1066 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1067 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MLD7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l1068 lab=VSS}
C {devices/lab_pin.sym} 880 800 0 0 {name=l1069 lab=REPSL}
C {devices/lab_pin.sym} 920 830 0 1 {name=l1070 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l1071 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 990 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MLD8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l1072 lab=VSS}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l1073 lab=REPSL}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l1074 lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l1075 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 1890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=MLD9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l1076 lab=VSS}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l1077 lab=REPSL}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l1078 lab=VSS}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l1079 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 2790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MLD10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1080 lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1081 lab=REPSL}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1082 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1083 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MLD11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l1084 lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1085 lab=REPSL}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l1086 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l1087 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MLD12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l1088 lab=VSS}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l1089 lab=REPSL}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l1090 lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l1091 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 1890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MLD13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l1092 lab=VSS}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l1093 lab=REPSL}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l1094 lab=VSS}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l1095 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 2790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MLD14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l1096 lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1097 lab=REPSL}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l1098 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l1099 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MLD15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l1100 lab=VSS}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l1101 lab=REPSL}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l1102 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l1103 lab=VSS}
T {load: one compare gate of a cell, as on a real SL} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MST1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l1104 lab=RX}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l1105 lab=REPSL}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l1106 lab=rx1}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l1107 lab=VSS}
T {far-end stack: a cell's, searchline side} 1890 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=MST2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l1108 lab=rx1}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l1109 lab=VDD}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l1110 lab=VSS}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l1111 lab=VSS}
T {far-end stack: a cell's, data side on} 2790 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPU W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l1112 lab=RX}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l1113 lab=cb}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l1114 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l1115 lab=VDD}
T {weak pull-up (L = 1, ~5 uA): RX rises only once the stack is nearly off} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l1116 lab=RX}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l1117 lab=cb}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l1118 lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l1119 lab=VSS}
T {holds RX low while the clock is low} 990 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=ME1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l1120 lab=ex}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l1121 lab=RX}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l1122 lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l1123 lab=VSS}
T {EVAL buffer: low trip, so EVAL waits for RX well up} 1890 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1400 0 0 {name=ME1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l1124 lab=ex}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l1125 lab=RX}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l1126 lab=VDD}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l1127 lab=VDD}
T {EVAL buffer: low trip, so EVAL waits for RX well up} 2790 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=ME2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l1128 lab=EVAL}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1129 lab=ex}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l1130 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l1131 lab=VSS}
T {EVAL driver: strobe_gen's gates (~6 fF)} 90 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=ME2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l1132 lab=EVAL}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1133 lab=ex}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l1134 lab=VDD}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l1135 lab=VDD}
T {EVAL driver: strobe_gen's gates (~6 fF)} 990 1580 0 0 0.2 0.2 {}
