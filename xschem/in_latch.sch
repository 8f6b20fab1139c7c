v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in_latch: static D latch, transparent while G = 1, holds while G = 0 (own G inverter).} -600 -400 0 0 0.3 0.3 {}
T {Clocked-inverter input (X = not D), forward inverter X -> Q, clocked feedback Q -> X, QB buffered from Q.} -600 -370 0 0 0.3 0.3 {}
T {Hold after G falls: the input NMOS (gate G) turns off at once, its PMOS (gate GB) one inverter later.} -600 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=G}
C {devices/opin.sym} -600 80 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -600 100 0 0 {name=p6 lab=QB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MGP W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1000 lab=GB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1002 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VDD}
T {G inverter: GB rises fast when G falls, which ends the hold window} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1004 lab=GB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=G}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1006 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VSS}
T {G inverter pull-down, minimum} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1008 lab=IP}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=D}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1010 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VDD}
T {input stage, data PMOS on the supply side; minimum (no fight: feedback is off while G = 1)} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 0 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1012 lab=X}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=GB}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1014 lab=IP}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VDD}
T {input stage clock PMOS next to X, minimum} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1016 lab=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=G}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1018 lab=IN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VSS}
T {input stage clock NMOS next to X: cuts the input the moment G falls} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1020 lab=IN}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=D}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1022 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VSS}
T {input stage, data NMOS, minimum} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 200 0 0 {name=MFP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1024 lab=Q}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1026 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VDD}
T {forward inverter, inv_1 size: Q drives eight decode inputs and wire} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MFN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1028 lab=Q}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=X}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1030 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VSS}
T {forward inverter, inv_1 size} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MKP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=KP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=Q}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1034 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VDD}
T {feedback stage, minimum: only holds X against leakage} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 400 0 0 {name=MKP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1036 lab=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=G}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1038 lab=KP}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VDD}
T {feedback clock PMOS, on while G = 0} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1040 lab=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=GB}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1042 lab=KN}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VSS}
T {feedback clock NMOS, on while GB = 1} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1044 lab=KN}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=Q}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1046 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VSS}
T {feedback stage, minimum} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MBP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1048 lab=QB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=Q}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1050 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VDD}
T {QB buffer, inv_1 size: drives the other eight decode inputs} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MBN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1052 lab=QB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=Q}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1054 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VSS}
T {QB buffer, inv_1 size} 990 580 0 0 0.2 0.2 {}
