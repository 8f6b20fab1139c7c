v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: IBIAS into one unit PMOS diode makes VBP for every M1 (4 units) and amplifier tail (2 units).} -600 -400 0 0 0.3 0.3 {}
T {PD=1: VBP clamped to VDD, IBIAS cut, no bias current (standby). Release kick (Design review, R7) as a servo, not a one-shot:} -600 -370 0 0 0.3 0.3 {}
T {for a timed window after PD falls the diode's own current is compared with IBIAS on node SRV, which steers a 32-unit boost} -600 -340 0 0 0.3 0.3 {}
T {diode bank (node BST, tied to VBP); VBP slews and lands on the diode's own operating point with ~30x the diode's gm, then} -600 -310 0 0 0.3 0.3 {}
T {the diode takes VBP over. Chosen because a one-shot kick alone left a C_VBP/gm tail of 44 to 48 ns (bias_wake, schematic).} -600 -280 0 0 0.3 0.3 {}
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
T {PD inverter, minimum; hvt pull-up keeps standby leakage low} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1004 lab=PDB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=PD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1006 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VSS}
T {PD inverter, minimum} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MD W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1024 lab=DD}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=DG}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1026 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VDD}
T {the unit reference: M1 (W=4 nf=4) and tails (W=2 nf=2) mirror it by ratio} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MDGV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1028 lab=DG}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=WINB}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1030 lab=VBP}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VSS}
T {diode gate on VBP outside the window, minimum TG (small handover charge)} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MDGVP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=DG}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=WIN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1034 lab=VBP}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VDD}
T {diode gate on VBP outside the window, minimum TG} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MDGB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1036 lab=DG}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=WIN}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1038 lab=BST}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VSS}
T {diode gate senses BST in the window (VBP's RC link stays outside the loop), minimum TG} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MDGBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1040 lab=DG}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=WINB}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1042 lab=BST}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VDD}
T {diode gate senses BST in the window, minimum TG} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MDDV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1044 lab=DD}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=WINB}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1046 lab=VBP}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VSS}
T {diode drain on VBP outside the window (diode connection), minimum TG} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MDDVP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1048 lab=DD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=WIN}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1050 lab=VBP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VDD}
T {diode drain on VBP outside the window, minimum TG} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MDDS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1052 lab=DD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=WIN}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1054 lab=SRV}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VSS}
T {diode drain to the servo node in the window, minimum TG} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MDDSP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1056 lab=DD}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=WINB}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1058 lab=SRV}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VDD}
T {diode drain to the servo node in the window, minimum TG} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l1060 lab=DD}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l1061 lab=PDB}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l1062 lab=IBIAS}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l1063 lab=VSS}
T {IBIAS series switch, cut under PD; gate at VDD passes 4 uA with the pin at 0.27 V (sf_cold)} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MCL W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1064 lab=VBP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1065 lab=PDB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1066 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1067 lab=VDD}
T {clamps VBP (~0.45 pF) to VDD under PD within a few ns} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MSC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l1068 lab=SRV}
C {devices/lab_pin.sym} 880 800 0 0 {name=l1069 lab=WIN2B}
C {devices/lab_pin.sym} 920 830 0 1 {name=l1070 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l1071 lab=VSS}
T {servo node held at VSS outside the window: the window starts from a full kick} 990 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 800 0 0 {name=CSV W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l1072 lab=SRV}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l1073 lab=VSS}
T {servo integrator ~35 fF: loop unity gain gm/C ~0.6 Grad/s, below the BST-VBP pole} 1890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MSV W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1078 lab=NS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1079 lab=SVG}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1080 lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1081 lab=VDD}
T {servo PMOS, an M1 copy: at balance 4 units of current, its gate at SRV ~ VBP} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSVG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l1082 lab=SRV}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1083 lab=WIN2}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l1084 lab=SVG}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l1085 lab=VSS}
T {servo PMOS gate follows SRV in the window, minimum TG} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MSVGP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l1086 lab=SRV}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l1087 lab=WIN2B}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l1088 lab=SVG}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l1089 lab=VDD}
T {servo PMOS gate follows SRV in the window, minimum TG} 1890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=MSVO W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l1090 lab=SVG}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l1091 lab=WIN2}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l1092 lab=VDD}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l1093 lab=VDD}
T {servo PMOS off outside the window, minimum} 2790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNM W=2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l1094 lab=NS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1095 lab=NS}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l1096 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l1097 lab=VSS}
T {sink mirror input, 2 fingers at 16 uA} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNS W=16 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l1098 lab=BST}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l1099 lab=NS}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l1100 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l1101 lab=VSS}
T {sink mirror output x8: 128 uA = 32 units at balance} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l1102 lab=NS}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l1103 lab=WIN2B}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l1104 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l1105 lab=VSS}
T {sink mirror off outside the window, minimum} 1890 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MB W=32 L=0.5 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l1110 lab=BST}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l1111 lab=BST}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l1112 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l1113 lab=VDD}
T {boost bank, 32 unit diodes: BST settles with 32x the unit gm} 90 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MBC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l1114 lab=BST}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l1115 lab=WIN2}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l1116 lab=VDD}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l1117 lab=VDD}
T {holds BST at VDD outside the window (bank off, no floating node)} 990 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MLK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l1118 lab=BST}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l1119 lab=WIN}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l1120 lab=VBP}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l1121 lab=VSS}
T {BST-VBP link in the window, minimum TG: handover step < 1.5% of I1 (W=1 gave 1.9%)} 1890 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1400 0 0 {name=MLKP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l1122 lab=BST}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l1123 lab=WINB}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l1124 lab=VBP}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l1125 lab=VDD}
T {BST-VBP link in the window, minimum TG} 2790 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1600 0 0 {name=MT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l1126 lab=TM1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1127 lab=PD}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l1128 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l1129 lab=VDD}
T {timer input inverter, minimum} 90 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l1130 lab=TM1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1131 lab=PD}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l1132 lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l1133 lab=VSS}
T {timer input inverter, minimum} 990 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MT2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l1134 lab=TM2}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l1135 lab=TM1}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l1136 lab=VDD}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l1137 lab=VDD}
T {resets the timer node within ~1 ns when PD rises} 1890 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1600 0 0 {name=MT2N W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l1138 lab=TM2}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l1139 lab=TM1}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l1140 lab=VSS}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l1141 lab=VSS}
T {slow pull-down sets the window: 19 to 34 ns over the corners, servo settles in <= 17} 2790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CTM W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l1142 lab=TM2}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l1143 lab=VSS}
T {timer capacitor ~135 fF (linear), with MT2N} 90 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1800 0 0 {name=MT3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l1144 lab=TM3}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l1145 lab=TM2}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l1146 lab=VDD}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l1147 lab=VDD}
T {squares the slow timer ramp, minimum} 990 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MT3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l1148 lab=TM3}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l1149 lab=TM2}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l1150 lab=VSS}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l1151 lab=VSS}
T {squares the slow timer ramp, minimum} 1890 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 1800 0 0 {name=MT4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l1152 lab=TM4}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l1153 lab=TM3}
C {devices/lab_pin.sym} 2720 1770 0 1 {name=l1154 lab=VDD}
C {devices/lab_pin.sym} 2720 1800 0 1 {name=l1155 lab=VDD}
T {squares the slow timer ramp, minimum} 2790 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MT4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l1156 lab=TM4}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l1157 lab=TM3}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l1158 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l1159 lab=VSS}
T {squares the slow timer ramp, minimum} 90 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2000 0 0 {name=MT5P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l1160 lab=TEND}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l1161 lab=TM4}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l1162 lab=VDD}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l1163 lab=VDD}
T {window end (TEND high), minimum} 990 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MT5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l1164 lab=TEND}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l1165 lab=TM4}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l1166 lab=VSS}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l1167 lab=VSS}
T {window end, minimum} 1890 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 2000 0 0 {name=MWP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 2030 0 1 {name=l1168 lab=NW1}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l1169 lab=PD}
C {devices/lab_pin.sym} 2720 1970 0 1 {name=l1170 lab=VDD}
C {devices/lab_pin.sym} 2720 2000 0 1 {name=l1171 lab=VDD}
T {NOR: WIN = PD low and timer running; 2x for the series stack} 2790 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2200 0 0 {name=MWP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l1172 lab=WIN}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l1173 lab=TEND}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l1174 lab=NW1}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l1175 lab=VDD}
T {NOR series PMOS, 2x} 90 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MWN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l1176 lab=WIN}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l1177 lab=PD}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l1178 lab=VSS}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l1179 lab=VSS}
T {NOR, minimum} 990 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MWN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l1180 lab=WIN}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l1181 lab=TEND}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l1182 lab=VSS}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l1183 lab=VSS}
T {NOR, minimum} 1890 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 2200 0 0 {name=MWBP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 2230 0 1 {name=l1184 lab=WINB}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l1185 lab=WIN}
C {devices/lab_pin.sym} 2720 2170 0 1 {name=l1186 lab=VDD}
C {devices/lab_pin.sym} 2720 2200 0 1 {name=l1187 lab=VDD}
T {WIN inverter} 2790 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MWBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l1188 lab=WINB}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l1189 lab=WIN}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l1190 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l1191 lab=VSS}
T {WIN inverter} 90 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2400 0 0 {name=MW2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l1192 lab=WIN2}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l1193 lab=WINB}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l1194 lab=VDD}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l1195 lab=VDD}
T {WIN delayed: bank and servo stop after the link has opened} 990 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MW2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l1196 lab=WIN2}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l1197 lab=WINB}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l1198 lab=VSS}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l1199 lab=VSS}
T {WIN delayed} 1890 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 2400 0 0 {name=MW3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 2430 0 1 {name=l1200 lab=WIN2B}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=l1201 lab=WIN2}
C {devices/lab_pin.sym} 2720 2370 0 1 {name=l1202 lab=VDD}
C {devices/lab_pin.sym} 2720 2400 0 1 {name=l1203 lab=VDD}
T {WIN delayed, inverted} 2790 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MW3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l1204 lab=WIN2B}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l1205 lab=WIN2}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l1206 lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l1207 lab=VSS}
T {WIN delayed, inverted} 90 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2600 0 0 {name=CR W=27 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l1208 lab=VREF}
C {devices/lab_pin.sym} 900 2630 0 1 {name=l1209 lab=VSS}
T {VREF decoupling ~1.5 pF against tail switching kicks (Design review, R5)} 990 2580 0 0 0.2 0.2 {}
