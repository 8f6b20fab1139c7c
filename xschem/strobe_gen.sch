v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_gen: the dummy word's own second-segment decision, the guard, STROBE, VALID and the resets} -600 -400 0 0 0.3 0.3 {}
T {STROBE = guard-delayed dummy decision; it ends at DONE, four stages after the dummy word's own latch (mlsa2, fired} -600 -370 0 0 0.3 0.3 {}
T {by STROBE) has captured its decision (DQ, design review F3); RUN and CHGB end at DONE too (early reset).} -600 -340 0 0 0.3 0.3 {}
T {VALID follows DONE while CLK is high and holds it while CLK is low: high after every MATCH has captured, low at the next rise.} -600 -310 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=CLKC}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=EVAL}
C {devices/ipin.sym} -600 120 0 0 {name=p7 lab=STOP}
C {devices/ipin.sym} -600 140 0 0 {name=p8 lab=STOPB}
C {devices/ipin.sym} -600 160 0 0 {name=p9 lab=DML2}
C {devices/ipin.sym} -600 180 0 0 {name=p10 lab=DQ}
C {devices/opin.sym} -600 200 0 0 {name=p11 lab=RUN}
C {devices/opin.sym} -600 220 0 0 {name=p12 lab=MLRST}
C {devices/opin.sym} -600 240 0 0 {name=p13 lab=CHGB}
C {devices/opin.sym} -600 260 0 0 {name=p14 lab=STROBE}
C {devices/opin.sym} -600 280 0 0 {name=p15 lab=EVALB}
C {devices/opin.sym} -600 300 0 0 {name=p16 lab=VALID}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAIL W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1000 lab=td}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1002 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VDD}
T {dummy comparator tail: 4 units, ~13 to 19 uA over the bias range, so OUTD slews in ~0.2 ns} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MTSW W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1004 lab=tx}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=MLRST}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1006 lab=td}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VDD}
T {dummy tail switch: on from the race's start (not from STOP), so the pair is biased when DML2 steps} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1008 lab=da}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=DML2}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1010 lab=cs}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VDD}
T {dummy pair: W*L = 1 um2, the same gate load on DML2 as a word's latch input on ML2} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MPB W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1012 lab=OUTD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=VREF}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1014 lab=cs}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VDD}
T {dummy pair, VREF side: as MPA} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MLA W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1016 lab=da}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=da}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1018 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VSS}
T {mirror diode: 0.5/0.5, small for a quick OUTD} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MLB W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1020 lab=OUTD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=da}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1022 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VSS}
T {mirror output: as MLA} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MCLR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1024 lab=OUTD}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=STOPB}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1026 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VSS}
T {holds OUTD low until the dummy trips} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MG0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1028 lab=g0}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=OUTD}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1030 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VSS}
T {guard stage 0: minimum, squares the comparator edge} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MG0P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=g0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=OUTD}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1034 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VDD}
T {guard stage 0: minimum, squares the comparator edge} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MG1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1036 lab=g1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=g0}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1038 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VSS}
T {guard stage: L = 0.5, ~0.2 ns each; 2 stages (an even count keeps SET in phase) cover the mismatch decay, tracking the NMOS stack over corners} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MG1P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1040 lab=g1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=g0}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1042 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VDD}
T {guard stage: L = 0.5, ~0.2 ns each; 2 stages (an even count keeps SET in phase) cover the mismatch decay, tracking the NMOS stack over corners} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MG2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1044 lab=g2}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=g1}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1046 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VSS}
T {guard stage: L = 0.5, ~0.2 ns each; 2 stages (an even count keeps SET in phase) cover the mismatch decay, tracking the NMOS stack over corners} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MG2P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1048 lab=g2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=g1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1050 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VDD}
T {guard stage: L = 0.5, ~0.2 ns each; 2 stages (an even count keeps SET in phase) cover the mismatch decay, tracking the NMOS stack over corners} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MG7N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1052 lab=SET}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=g2}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1054 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VSS}
T {guard output: minimum} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MG7P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1056 lab=SET}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=g2}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1058 lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VDD}
T {guard output: minimum} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MLE W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l1060 lab=sn}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l1061 lab=EVAL}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l1062 lab=sx}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l1063 lab=VSS}
T {strobe latch, EVAL leg: 0.84 for a quick set} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MLS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1064 lab=sx}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1065 lab=SET}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1066 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1067 lab=VSS}
T {strobe latch set: 0.84} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MLH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l1068 lab=sx}
C {devices/lab_pin.sym} 880 800 0 0 {name=l1069 lab=STR}
C {devices/lab_pin.sym} 920 830 0 1 {name=l1070 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l1071 lab=VSS}
T {strobe latch hold: minimum} 990 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MLEP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l1072 lab=sn}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l1073 lab=EVAL}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l1074 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l1075 lab=VDD}
T {strobe latch clear when EVAL falls} 1890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=MLSP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l1076 lab=sp}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l1077 lab=SET}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l1078 lab=VDD}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l1079 lab=VDD}
T {strobe latch pull-up, SET leg} 2790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MLHP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1080 lab=sn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1081 lab=STR}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1082 lab=sp}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1083 lab=VDD}
T {strobe latch pull-up, hold leg} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=ML1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l1084 lab=STR}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1085 lab=sn}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l1086 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l1087 lab=VSS}
T {strobe latch output: minimum} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=ML1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l1088 lab=STR}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l1089 lab=sn}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l1090 lab=VDD}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l1091 lab=VDD}
T {strobe latch output: minimum} 1890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MS1N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l1092 lab=strb}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l1093 lab=STR}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l1094 lab=S_x}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l1095 lab=VSS}
T {strb = NAND(STR, DONEB): STROBE ends at DONE, before MLSO clears (series 0.64)} 2790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MS1P W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l1096 lab=strb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1097 lab=STR}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l1098 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l1099 lab=VDD}
T {strb = NAND(STR, DONEB)} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MS2N W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l1100 lab=STROBE}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l1101 lab=strb}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l1102 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l1103 lab=VSS}
T {STROBE driver: 16 latch-fire NAND gates (~25 fF) and wire (~10 fF)} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MS2P W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l1104 lab=STROBE}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l1105 lab=strb}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l1106 lab=VDD}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l1107 lab=VDD}
T {STROBE driver: 16 latch-fire NAND gates (~25 fF) and wire (~10 fF)} 1890 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1800 0 0 {name=MJ0N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1770 0 1 {name=l1156 lab=e1}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l1157 lab=DQ}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l1158 lab=VSS}
C {devices/lab_pin.sym} 2720 1800 0 1 {name=l1159 lab=VSS}
T {done delay: 4 stages of L = 0.3 (~0.3 ns) from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 2790 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MJ0P W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l1160 lab=e1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l1161 lab=DQ}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l1162 lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l1163 lab=VDD}
T {done delay: 4 stages of L = 0.3 (~0.3 ns) from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 90 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MJ1N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l1164 lab=e2}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l1165 lab=e1}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l1166 lab=VSS}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l1167 lab=VSS}
T {done delay: 4 stages of L = 0.3 (~0.3 ns) from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 990 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MJ1P W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l1168 lab=e2}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l1169 lab=e1}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l1170 lab=VDD}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l1171 lab=VDD}
T {done delay: 4 stages of L = 0.3 (~0.3 ns) from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 1890 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2000 0 0 {name=MJ2N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1970 0 1 {name=l1172 lab=e3}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l1173 lab=e2}
C {devices/lab_pin.sym} 2720 2030 0 1 {name=l1174 lab=VSS}
C {devices/lab_pin.sym} 2720 2000 0 1 {name=l1175 lab=VSS}
T {done delay: 4 stages of L = 0.3 (~0.3 ns) from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 2790 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MJ2P W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l1176 lab=e3}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l1177 lab=e2}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l1178 lab=VDD}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l1179 lab=VDD}
T {done delay: 4 stages of L = 0.3 (~0.3 ns) from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 90 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MJ3N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l1180 lab=DONE}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l1181 lab=e3}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l1182 lab=VSS}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l1183 lab=VSS}
T {done delay: 4 stages of L = 0.3 (~0.3 ns) from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 990 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=MJ3P W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l1184 lab=DONE}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l1185 lab=e3}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l1186 lab=VDD}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l1187 lab=VDD}
T {done delay: 4 stages of L = 0.3 (~0.3 ns) from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 1890 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2200 0 0 {name=ME0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2170 0 1 {name=l1188 lab=EVALB}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l1189 lab=EVAL}
C {devices/lab_pin.sym} 2720 2230 0 1 {name=l1190 lab=VSS}
C {devices/lab_pin.sym} 2720 2200 0 1 {name=l1191 lab=VSS}
T {EVALB: minimum} 2790 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=ME0P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l1192 lab=EVALB}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l1193 lab=EVAL}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l1194 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l1195 lab=VDD}
T {EVALB: minimum} 90 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MRNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l1196 lab=RUNW}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l1197 lab=EVALB}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l1198 lab=VSS}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l1199 lab=VSS}
T {RUN = EVAL AND NOT DONE (early reset): minimum} 990 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MRNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l1200 lab=RUNW}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l1201 lab=DONE}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l1202 lab=VSS}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l1203 lab=VSS}
T {RUN = EVAL AND NOT DONE (early reset): minimum} 1890 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2400 0 0 {name=MRPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2430 0 1 {name=l1204 lab=R_x}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=l1205 lab=EVALB}
C {devices/lab_pin.sym} 2720 2370 0 1 {name=l1206 lab=VDD}
C {devices/lab_pin.sym} 2720 2400 0 1 {name=l1207 lab=VDD}
T {RUN = EVAL AND NOT DONE (early reset): minimum} 2790 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MRPB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l1208 lab=RUNW}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l1209 lab=DONE}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l1210 lab=R_x}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l1211 lab=VDD}
T {RUN = EVAL AND NOT DONE (early reset): minimum} 90 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MR1N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l1212 lab=MLRST}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l1213 lab=RUNW}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l1214 lab=VSS}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l1215 lab=VSS}
T {MLRST driver: 34 reset gates and 17 MLSO latches (~50 fF)} 990 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=MR1P W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l1216 lab=MLRST}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l1217 lab=RUNW}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l1218 lab=VDD}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l1219 lab=VDD}
T {MLRST driver: 34 reset gates and 17 MLSO latches (~50 fF)} 1890 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2600 0 0 {name=MR2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2570 0 1 {name=l1220 lab=RUN}
C {devices/lab_pin.sym} 2680 2600 0 0 {name=l1221 lab=MLRST}
C {devices/lab_pin.sym} 2720 2630 0 1 {name=l1222 lab=VSS}
C {devices/lab_pin.sym} 2720 2600 0 1 {name=l1223 lab=VSS}
T {RUN driver: 17 precharge PMOS gates (~30 fF)} 2790 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MR2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l1224 lab=RUN}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l1225 lab=MLRST}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l1226 lab=VDD}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l1227 lab=VDD}
T {RUN driver: 17 precharge PMOS gates (~30 fF)} 90 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2800 0 0 {name=MCNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2770 0 1 {name=l1228 lab=CHGB}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l1229 lab=RUNW}
C {devices/lab_pin.sym} 920 2830 0 1 {name=l1230 lab=C_x}
C {devices/lab_pin.sym} 920 2800 0 1 {name=l1231 lab=VSS}
T {CHGB = NAND(RUNW, STOPB) drives the 17 charge switches (~17 um of gate and wire, ~45 fF) itself: 2 um, one stage after STOP's inverse} 990 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2800 0 0 {name=MCNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2770 0 1 {name=l1232 lab=C_x}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l1233 lab=STOPB}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l1234 lab=VSS}
C {devices/lab_pin.sym} 1820 2800 0 1 {name=l1235 lab=VSS}
T {CHGB = NAND(RUNW, STOPB): 2 um} 1890 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2800 0 0 {name=MCPA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2830 0 1 {name=l1236 lab=CHGB}
C {devices/lab_pin.sym} 2680 2800 0 0 {name=l1237 lab=RUNW}
C {devices/lab_pin.sym} 2720 2770 0 1 {name=l1238 lab=VDD}
C {devices/lab_pin.sym} 2720 2800 0 1 {name=l1239 lab=VDD}
T {CHGB = NAND(RUNW, STOPB): 2 um} 2790 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MCPB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l1240 lab=CHGB}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l1241 lab=STOPB}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l1242 lab=VDD}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l1243 lab=VDD}
T {CHGB = NAND(RUNW, STOPB): 2 um} 90 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3200 0 0 {name=MV0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3170 0 1 {name=l1260 lab=clkcb}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l1261 lab=CLKC}
C {devices/lab_pin.sym} 920 3230 0 1 {name=l1262 lab=VSS}
C {devices/lab_pin.sym} 920 3200 0 1 {name=l1263 lab=VSS}
T {local clock inverter: minimum} 990 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3200 0 0 {name=MV0P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3230 0 1 {name=l1264 lab=clkcb}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l1265 lab=CLKC}
C {devices/lab_pin.sym} 1820 3170 0 1 {name=l1266 lab=VDD}
C {devices/lab_pin.sym} 1820 3200 0 1 {name=l1267 lab=VDD}
T {local clock inverter: minimum} 1890 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3200 0 0 {name=MVT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3170 0 1 {name=l1268 lab=e2}
C {devices/lab_pin.sym} 2680 3200 0 0 {name=l1269 lab=CLKC}
C {devices/lab_pin.sym} 2720 3230 0 1 {name=l1270 lab=v}
C {devices/lab_pin.sym} 2720 3200 0 1 {name=l1271 lab=VSS}
T {VALID latch input, open while CLK is high: from e2, two stages after the dummy's capture DQ} 2790 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MVT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l1272 lab=e2}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l1273 lab=clkcb}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l1274 lab=v}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l1275 lab=VDD}
T {VALID latch input, open while CLK is high: from e2, two stages after the dummy's capture DQ} 90 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3400 0 0 {name=MV1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3370 0 1 {name=l1276 lab=vb}
C {devices/lab_pin.sym} 880 3400 0 0 {name=l1277 lab=v}
C {devices/lab_pin.sym} 920 3430 0 1 {name=l1278 lab=VSS}
C {devices/lab_pin.sym} 920 3400 0 1 {name=l1279 lab=VSS}
T {VALID latch: minimum} 990 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3400 0 0 {name=MV1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3430 0 1 {name=l1280 lab=vb}
C {devices/lab_pin.sym} 1780 3400 0 0 {name=l1281 lab=v}
C {devices/lab_pin.sym} 1820 3370 0 1 {name=l1282 lab=VDD}
C {devices/lab_pin.sym} 1820 3400 0 1 {name=l1283 lab=VDD}
T {VALID latch: minimum} 1890 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3400 0 0 {name=MV2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3370 0 1 {name=l1284 lab=vf}
C {devices/lab_pin.sym} 2680 3400 0 0 {name=l1285 lab=vb}
C {devices/lab_pin.sym} 2720 3430 0 1 {name=l1286 lab=VSS}
C {devices/lab_pin.sym} 2720 3400 0 1 {name=l1287 lab=VSS}
T {VALID keeper: minimum} 2790 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MV2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l1288 lab=vf}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l1289 lab=vb}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l1290 lab=VDD}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l1291 lab=VDD}
T {VALID keeper: minimum} 90 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3600 0 0 {name=MVT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3570 0 1 {name=l1292 lab=vf}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l1293 lab=clkcb}
C {devices/lab_pin.sym} 920 3630 0 1 {name=l1294 lab=v}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l1295 lab=VSS}
T {VALID keeper gate, closed while CLK is low} 990 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3600 0 0 {name=MVT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3630 0 1 {name=l1296 lab=vf}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l1297 lab=CLKC}
C {devices/lab_pin.sym} 1820 3570 0 1 {name=l1298 lab=v}
C {devices/lab_pin.sym} 1820 3600 0 1 {name=l1299 lab=VDD}
T {VALID keeper gate, closed while CLK is low} 1890 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3600 0 0 {name=MV3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3570 0 1 {name=l1300 lab=VALID}
C {devices/lab_pin.sym} 2680 3600 0 0 {name=l1301 lab=vb}
C {devices/lab_pin.sym} 2720 3630 0 1 {name=l1302 lab=VSS}
C {devices/lab_pin.sym} 2720 3600 0 1 {name=l1303 lab=VSS}
T {VALID output: drives ~10 fF and a gate} 2790 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3800 0 0 {name=MV3P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l1304 lab=VALID}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l1305 lab=vb}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l1306 lab=VDD}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l1307 lab=VDD}
T {VALID output: drives ~10 fF and a gate} 90 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6000 0 0 {name=MS1M W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5970 0 1 {name=lMS1Md lab=S_x}
C {devices/lab_pin.sym} -20 6000 0 0 {name=lMS1Mg lab=e3}
C {devices/lab_pin.sym} 20 6030 0 1 {name=lMS1Ms lab=VSS}
C {devices/lab_pin.sym} 20 6000 0 1 {name=lMS1Mb lab=VSS}
T {strb = NAND(STR, DONEB): e3 is DONEB, three stages after DQ} 90 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 6000 0 0 {name=MS1Q W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 6030 0 1 {name=lMS1Qd lab=strb}
C {devices/lab_pin.sym} 880 6000 0 0 {name=lMS1Qg lab=e3}
C {devices/lab_pin.sym} 920 5970 0 1 {name=lMS1Qs lab=VDD}
C {devices/lab_pin.sym} 920 6000 0 1 {name=lMS1Qb lab=VDD}
T {strb = NAND(STR, DONEB)} 990 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7200 0 0 {name=MTSW2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 7230 0 1 {name=lMTSW2d lab=cs}
C {devices/lab_pin.sym} -20 7200 0 0 {name=lMTSW2g lab=STR}
C {devices/lab_pin.sym} 20 7170 0 1 {name=lMTSW2s lab=tx}
C {devices/lab_pin.sym} 20 7200 0 1 {name=lMTSW2b lab=VDD}
T {dummy tail switch, second: off once the strobe latch has set (STR), so the comparator draws no current for the rest of the search; as MTSW} 90 7180 0 0 0.2 0.2 {}
