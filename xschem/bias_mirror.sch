v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror draft k=32 cy=4 wl=1} -600 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 40 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -600 60 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=PD}
C {devices/opin.sym} -600 100 0 0 {name=p6 lab=VBP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MIP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1000 lab=PDB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1002 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VDD}
T {PD inverter} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1004 lab=PDB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=PD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1006 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VSS}
T {PD inverter} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSR1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1008 lab=S1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=PD}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1010 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VDD}
T {replica switch 1/4} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MSR2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1012 lab=S2}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=PD}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1014 lab=S1}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VDD}
T {replica switch 2/4} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSR3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1016 lab=S3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=PD}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1018 lab=S2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VDD}
T {replica switch 3/4} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MSR4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1020 lab=SD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=PD}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1022 lab=S3}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VDD}
T {replica switch 4/4} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MD W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1024 lab=DN}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=MG}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1026 lab=SD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VDD}
T {unit diode} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MGHN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1028 lab=MG}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=A}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1030 lab=HB}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VSS}
T {diode gate senses HB in window} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MGHP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=MG}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=AB}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1034 lab=HB}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VDD}
T {diode gate senses HB in window} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MGVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1036 lab=MG}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=L2}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1038 lab=VBP}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VSS}
T {diode gate on VBP outside window} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MGVP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1040 lab=MG}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=L2B}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1042 lab=VBP}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VDD}
T {diode gate on VBP outside window} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1044 lab=DN}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=PDB}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1046 lab=IBIAS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VSS}
T {IBIAS switch} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDY W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1048 lab=DN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=A}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1050 lab=Y}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VSS}
T {drain to servo node in window} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MDYP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1052 lab=DN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=AB}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1054 lab=Y}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VDD}
T {drain to servo node in window} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MYC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1056 lab=Y}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=PD}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1058 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VSS}
T {Y clamp low} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 600 0 0 {name=CY W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 1 {name=l1060 lab=Y}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l1061 lab=VSS}
T {servo integrator} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MDLN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1062 lab=DN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1063 lab=L2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1064 lab=VBP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1065 lab=VSS}
T {diode connection after window} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MDLP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 1 {name=l1066 lab=DN}
C {devices/lab_pin.sym} 880 800 0 0 {name=l1067 lab=L2B}
C {devices/lab_pin.sym} 920 770 0 1 {name=l1068 lab=VBP}
C {devices/lab_pin.sym} 920 800 0 1 {name=l1069 lab=VDD}
T {diode connection after window} 990 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MCL W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l1070 lab=VBP}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l1071 lab=PDB}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l1072 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l1073 lab=VDD}
T {VBP clamp} 1890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 800 0 0 {name=MT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l1074 lab=T1}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l1075 lab=PD}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l1076 lab=VDD}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l1077 lab=VDD}
T {chain 1} 2790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1078 lab=T1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1079 lab=PD}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1080 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1081 lab=VSS}
T {chain 1} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MT2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l1082 lab=T2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1083 lab=T1}
C {devices/lab_pin.sym} 920 970 0 1 {name=l1084 lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l1085 lab=VDD}
T {chain 2} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MT2N W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l1086 lab=T2}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l1087 lab=T1}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l1088 lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l1089 lab=VSS}
T {chain 2 slow fall} 1890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1000 0 0 {name=CT W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 970 0 1 {name=l1090 lab=T2}
C {devices/lab_pin.sym} 2700 1030 0 1 {name=l1091 lab=VSS}
T {window timing} 2790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=MT3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l1092 lab=T3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1093 lab=T2}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l1094 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l1095 lab=VDD}
T {chain 3} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MT3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l1096 lab=T3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l1097 lab=T2}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l1098 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l1099 lab=VSS}
T {chain 3} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1200 0 0 {name=MT4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l1100 lab=T4}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l1101 lab=T3}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l1102 lab=VDD}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l1103 lab=VDD}
T {chain 4} 1890 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=MT4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l1104 lab=T4}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l1105 lab=T3}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l1106 lab=VSS}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l1107 lab=VSS}
T {chain 4} 2790 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1400 0 0 {name=MT5P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l1108 lab=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l1109 lab=T4}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l1110 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l1111 lab=VDD}
T {chain 5} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MT5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l1112 lab=X}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l1113 lab=T4}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l1114 lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l1115 lab=VSS}
T {chain 5} 990 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1400 0 0 {name=MAP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l1116 lab=NA1}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l1117 lab=PD}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l1118 lab=VDD}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l1119 lab=VDD}
T {NOR A} 1890 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 1400 0 0 {name=MAP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l1120 lab=A}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l1121 lab=X}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l1122 lab=NA1}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l1123 lab=VDD}
T {NOR A} 2790 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MAN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l1124 lab=A}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1125 lab=PD}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l1126 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l1127 lab=VSS}
T {NOR A} 90 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MAN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l1128 lab=A}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1129 lab=X}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l1130 lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l1131 lab=VSS}
T {NOR A} 990 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1600 0 0 {name=MABP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l1132 lab=AB}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l1133 lab=A}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l1134 lab=VDD}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l1135 lab=VDD}
T {A inverter} 1890 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1600 0 0 {name=MABN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l1136 lab=AB}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l1137 lab=A}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l1138 lab=VSS}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l1139 lab=VSS}
T {A inverter} 2790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1800 0 0 {name=MA2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l1140 lab=A2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l1141 lab=AB}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l1142 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l1143 lab=VDD}
T {A delayed} 90 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MA2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l1144 lab=A2}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l1145 lab=AB}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l1146 lab=VSS}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l1147 lab=VSS}
T {A delayed} 990 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1800 0 0 {name=MA3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l1148 lab=A2B}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l1149 lab=A2}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l1150 lab=VDD}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l1151 lab=VDD}
T {A delayed inverted} 1890 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1800 0 0 {name=MA3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1770 0 1 {name=l1152 lab=A2B}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l1153 lab=A2}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l1154 lab=VSS}
C {devices/lab_pin.sym} 2720 1800 0 1 {name=l1155 lab=VSS}
T {A delayed inverted} 2790 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2000 0 0 {name=MLP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l1156 lab=NL1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l1157 lab=PD}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l1158 lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l1159 lab=VDD}
T {NOR L2} 90 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2000 0 0 {name=MLP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l1160 lab=L2}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l1161 lab=A}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l1162 lab=NL1}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l1163 lab=VDD}
T {NOR L2} 990 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MLN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l1164 lab=L2}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l1165 lab=PD}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l1166 lab=VSS}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l1167 lab=VSS}
T {NOR L2} 1890 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2000 0 0 {name=MLN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1970 0 1 {name=l1168 lab=L2}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l1169 lab=A}
C {devices/lab_pin.sym} 2720 2030 0 1 {name=l1170 lab=VSS}
C {devices/lab_pin.sym} 2720 2000 0 1 {name=l1171 lab=VSS}
T {NOR L2} 2790 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2200 0 0 {name=MLBP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l1172 lab=L2B}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l1173 lab=L2}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l1174 lab=VDD}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l1175 lab=VDD}
T {L2 inverter} 90 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MLBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l1176 lab=L2B}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l1177 lab=L2}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l1178 lab=VSS}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l1179 lab=VSS}
T {L2 inverter} 990 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l1180 lab=SP}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l1181 lab=PD}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l1182 lab=VDD}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l1183 lab=VDD}
T {servo PMOS switch} 1890 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2200 0 0 {name=MPY W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2230 0 1 {name=l1184 lab=NG}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l1185 lab=GP}
C {devices/lab_pin.sym} 2720 2170 0 1 {name=l1186 lab=SP}
C {devices/lab_pin.sym} 2720 2200 0 1 {name=l1187 lab=VDD}
T {servo PMOS, an M1} 2790 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MPG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l1188 lab=Y}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l1189 lab=A2}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l1190 lab=GP}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l1191 lab=VSS}
T {servo gate follows Y in window} 90 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=MPGP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l1192 lab=Y}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l1193 lab=A2B}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l1194 lab=GP}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l1195 lab=VDD}
T {servo gate follows Y in window} 990 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MPGC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l1196 lab=GP}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l1197 lab=A2}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l1198 lab=VDD}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l1199 lab=VDD}
T {servo gate off outside window} 1890 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2400 0 0 {name=MN1 W=2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2370 0 1 {name=l1200 lab=NG}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=l1201 lab=NG}
C {devices/lab_pin.sym} 2720 2430 0 1 {name=l1202 lab=VSS}
C {devices/lab_pin.sym} 2720 2400 0 1 {name=l1203 lab=VSS}
T {nmos mirror in} 2790 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MN2 W=16 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l1204 lab=HB}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l1205 lab=NG}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l1206 lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l1207 lab=VSS}
T {nmos mirror out} 90 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l1208 lab=NG}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l1209 lab=A2B}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l1210 lab=VSS}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l1211 lab=VSS}
T {NG clamp} 990 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=MSH W=16 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l1212 lab=SH}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l1213 lab=A2B}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l1214 lab=VDD}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l1215 lab=VDD}
T {helper switch} 1890 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2600 0 0 {name=MH W=32 L=0.5 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2630 0 1 {name=l1216 lab=HB}
C {devices/lab_pin.sym} 2680 2600 0 0 {name=l1217 lab=HB}
C {devices/lab_pin.sym} 2720 2570 0 1 {name=l1218 lab=SH}
C {devices/lab_pin.sym} 2720 2600 0 1 {name=l1219 lab=VDD}
T {helper diodes} 2790 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MHC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l1220 lab=HB}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l1221 lab=A2}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l1222 lab=VDD}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l1223 lab=VDD}
T {HB clamp high} 90 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2800 0 0 {name=ML1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2770 0 1 {name=l1224 lab=HB}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l1225 lab=A}
C {devices/lab_pin.sym} 920 2830 0 1 {name=l1226 lab=VBP}
C {devices/lab_pin.sym} 920 2800 0 1 {name=l1227 lab=VSS}
T {link HB-VBP in window} 990 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2800 0 0 {name=ML1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l1228 lab=HB}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l1229 lab=AB}
C {devices/lab_pin.sym} 1820 2770 0 1 {name=l1230 lab=VBP}
C {devices/lab_pin.sym} 1820 2800 0 1 {name=l1231 lab=VDD}
T {link HB-VBP in window} 1890 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2800 0 0 {name=CR W=27 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2770 0 1 {name=l1232 lab=VREF}
C {devices/lab_pin.sym} 2700 2830 0 1 {name=l1233 lab=VSS}
T {vref decoupling} 2790 2780 0 0 0.2 0.2 {}
