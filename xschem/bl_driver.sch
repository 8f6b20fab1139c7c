v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bl_driver: one column's write data. Two static latches (transparent while WDG = 1) keep WD and WX;} -600 -400 0 0 0.3 0.3 {}
T {while WCLK = 1: BLA = A, BLAB = not A, BLB = B, BLBB = not B, with A = WD and not WX, B = not WD and not WX;} -600 -370 0 0 0.3 0.3 {}
T {while WCLK = 0 all four bitlines rest high (each final gate has a WCLK PMOS to VDD).} -600 -340 0 0 0.3 0.3 {}
T {Latch nodes: XD = not WD (storage), QD = WD; XX = not WX (storage), QX = WX.} -600 -310 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=WDG}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=WCLK}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=WD}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=WX}
C {devices/opin.sym} -600 120 0 0 {name=p7 lab=BLA}
C {devices/opin.sym} -600 140 0 0 {name=p8 lab=BLAB}
C {devices/opin.sym} -600 160 0 0 {name=p9 lab=BLB}
C {devices/opin.sym} -600 180 0 0 {name=p10 lab=BLBB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MGP W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1000 lab=GB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=WDG}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1002 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VDD}
T {WDG inverter for both latches: GB rises fast when WDG falls, which ends the hold window} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1004 lab=GB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=WDG}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1006 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VSS}
T {WDG inverter pull-down, minimum} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=MDIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1008 lab=DIP}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=WD}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1010 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VDD}
T {WD latch input stage, minimum (feedback is off while WDG = 1)} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 0 0 0 {name=MDIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1012 lab=XD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=GB}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1014 lab=DIP}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VDD}
T {WD latch input clock PMOS next to XD, minimum} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MDIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1016 lab=XD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=WDG}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1018 lab=DIN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VSS}
T {WD latch input clock NMOS next to XD: cuts the input the moment WDG falls} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MDIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1020 lab=DIN}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=WD}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1022 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VSS}
T {WD latch input data NMOS, minimum} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 200 0 0 {name=MDFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1024 lab=QD}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=XD}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1026 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VDD}
T {WD latch forward inverter, minimum: QD drives two driver gates in this cell} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MDFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1028 lab=QD}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=XD}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1030 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VSS}
T {WD latch forward inverter, minimum} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MDKP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=DKP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=QD}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1034 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VDD}
T {WD latch feedback, minimum: holds XD against leakage only} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 400 0 0 {name=MDKP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1036 lab=XD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=WDG}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1038 lab=DKP}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VDD}
T {WD latch feedback clock PMOS, on while WDG = 0} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MDKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1040 lab=XD}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=GB}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1042 lab=DKN}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VSS}
T {WD latch feedback clock NMOS, on while GB = 1} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MDKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1044 lab=DKN}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=QD}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1046 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VSS}
T {WD latch feedback, minimum} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MXIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1048 lab=XIP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=WX}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1050 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VDD}
T {WX latch, sized as the WD latch} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 600 0 0 {name=MXIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1052 lab=XX}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=GB}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1054 lab=XIP}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VDD}
T {WX latch, sized as the WD latch} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MXIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1056 lab=XX}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=WDG}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1058 lab=XIN}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VSS}
T {WX latch, sized as the WD latch} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MXIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l1060 lab=XIN}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l1061 lab=WX}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l1062 lab=VSS}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l1063 lab=VSS}
T {WX latch, sized as the WD latch} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MXFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1064 lab=QX}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1065 lab=XX}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1066 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1067 lab=VDD}
T {WX latch, sized as the WD latch} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MXFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l1068 lab=QX}
C {devices/lab_pin.sym} 880 800 0 0 {name=l1069 lab=XX}
C {devices/lab_pin.sym} 920 830 0 1 {name=l1070 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l1071 lab=VSS}
T {WX latch, sized as the WD latch} 990 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 800 0 0 {name=MXKP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l1072 lab=XKP}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l1073 lab=QX}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l1074 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l1075 lab=VDD}
T {WX latch, sized as the WD latch} 1890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 800 0 0 {name=MXKP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l1076 lab=XX}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l1077 lab=WDG}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l1078 lab=XKP}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l1079 lab=VDD}
T {WX latch, sized as the WD latch} 2790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MXKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1080 lab=XX}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1081 lab=GB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1082 lab=XKN}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1083 lab=VSS}
T {WX latch, sized as the WD latch} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MXKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l1084 lab=XKN}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1085 lab=QX}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l1086 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l1087 lab=VSS}
T {WX latch, sized as the WD latch} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1000 0 0 {name=MCP1 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l1088 lab=CKB}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l1089 lab=WCLK}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l1090 lab=VDD}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l1091 lab=VDD}
T {WCLK buffer first stage, small: one gate load on the WCLK line per column} 1890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MCN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l1092 lab=CKB}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l1093 lab=WCLK}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l1094 lab=VSS}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l1095 lab=VSS}
T {WCLK buffer first stage} 2790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=MCP2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l1096 lab=CK}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1097 lab=CKB}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l1098 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l1099 lab=VDD}
T {WCLK buffer second stage: drives the four final gates' clock inputs (~12 fF, est.)} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MCN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l1100 lab=CK}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l1101 lab=CKB}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l1102 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l1103 lab=VSS}
T {WCLK buffer second stage: a fast fall releases the bitlines high} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MAB3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l1104 lab=BLAB}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l1105 lab=CK}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l1106 lab=AB1}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l1107 lab=VSS}
T {BLAB = NAND3(CK, QD, XX), clock on top; 1.0 um each for ~25 fF of bitline (16 access drains + ~20 fF wire, est.)} 1890 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=MAB2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l1108 lab=AB1}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l1109 lab=QD}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l1110 lab=AB2}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l1111 lab=VSS}
T {BLAB stack, as MAB3} 2790 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MAB1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l1112 lab=AB2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l1113 lab=XX}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l1114 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l1115 lab=VSS}
T {BLAB stack, as MAB3} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1400 0 0 {name=MABC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l1116 lab=BLAB}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l1117 lab=CK}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l1118 lab=VDD}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l1119 lab=VDD}
T {BLAB rest-high PMOS, 1.0 um hvt: returns the bitline to VDD early in the low phase} 990 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1400 0 0 {name=MABD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l1120 lab=BLAB}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l1121 lab=QD}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l1122 lab=VDD}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l1123 lab=VDD}
T {BLAB data pull-up, minimum: only holds a high bitline during the write} 1890 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 1400 0 0 {name=MABX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l1124 lab=BLAB}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l1125 lab=XX}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l1126 lab=VDD}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l1127 lab=VDD}
T {BLAB data pull-up, as MABD} 2790 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MA3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l1128 lab=BLA}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1129 lab=CK}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l1130 lab=A1}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l1131 lab=VSS}
T {BLA = not(CK and (XD or QX)), clock on top, sized as the NAND3 stacks} 90 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MA2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l1132 lab=A1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1133 lab=XD}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l1134 lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l1135 lab=VSS}
T {BLA pull-down branch XD (WD = 0)} 990 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MA1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l1136 lab=A1}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l1137 lab=QX}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l1138 lab=VSS}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l1139 lab=VSS}
T {BLA pull-down branch QX (WX = 1)} 1890 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 1600 0 0 {name=MAC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l1140 lab=BLA}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l1141 lab=CK}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l1142 lab=VDD}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l1143 lab=VDD}
T {BLA rest-high PMOS, as MABC} 2790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1800 0 0 {name=MAP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l1144 lab=BLA}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l1145 lab=XD}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l1146 lab=AP1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l1147 lab=VDD}
T {BLA data pull-up pair in series, 2x minimum each: holds a high bitline during the write} 90 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1800 0 0 {name=MAP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l1148 lab=AP1}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l1149 lab=QX}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l1150 lab=VDD}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l1151 lab=VDD}
T {BLA data pull-up pair, as MAP2} 990 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MBB3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l1152 lab=BLBB}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l1153 lab=CK}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l1154 lab=BB1}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l1155 lab=VSS}
T {BLBB = NAND3(CK, XD, XX), sized as BLAB} 1890 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1800 0 0 {name=MBB2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1770 0 1 {name=l1156 lab=BB1}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l1157 lab=XD}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l1158 lab=BB2}
C {devices/lab_pin.sym} 2720 1800 0 1 {name=l1159 lab=VSS}
T {BLBB stack, as MAB3} 2790 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MBB1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l1160 lab=BB2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l1161 lab=XX}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l1162 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l1163 lab=VSS}
T {BLBB stack, as MAB3} 90 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2000 0 0 {name=MBBC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l1164 lab=BLBB}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l1165 lab=CK}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l1166 lab=VDD}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l1167 lab=VDD}
T {BLBB rest-high PMOS, as MABC} 990 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 2000 0 0 {name=MBBD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l1168 lab=BLBB}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l1169 lab=XD}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l1170 lab=VDD}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l1171 lab=VDD}
T {BLBB data pull-up, as MABD} 1890 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 2000 0 0 {name=MBBX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 2030 0 1 {name=l1172 lab=BLBB}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l1173 lab=XX}
C {devices/lab_pin.sym} 2720 1970 0 1 {name=l1174 lab=VDD}
C {devices/lab_pin.sym} 2720 2000 0 1 {name=l1175 lab=VDD}
T {BLBB data pull-up, as MABD} 2790 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MB3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l1176 lab=BLB}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l1177 lab=CK}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l1178 lab=B1}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l1179 lab=VSS}
T {BLB = not(CK and (QD or QX)), sized as BLA} 90 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MB2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l1180 lab=B1}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l1181 lab=QD}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l1182 lab=VSS}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l1183 lab=VSS}
T {BLB pull-down branch QD (WD = 1)} 990 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MB1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l1184 lab=B1}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l1185 lab=QX}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l1186 lab=VSS}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l1187 lab=VSS}
T {BLB pull-down branch QX (WX = 1)} 1890 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 2200 0 0 {name=MBC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 2230 0 1 {name=l1188 lab=BLB}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l1189 lab=CK}
C {devices/lab_pin.sym} 2720 2170 0 1 {name=l1190 lab=VDD}
C {devices/lab_pin.sym} 2720 2200 0 1 {name=l1191 lab=VDD}
T {BLB rest-high PMOS, as MABC} 2790 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2400 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l1192 lab=BLB}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l1193 lab=QD}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l1194 lab=BP1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l1195 lab=VDD}
T {BLB data pull-up pair, as MAP2} 90 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2400 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l1196 lab=BP1}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l1197 lab=QX}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l1198 lab=VDD}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l1199 lab=VDD}
T {BLB data pull-up pair, as MAP2} 990 2380 0 0 0.2 0.2 {}
