v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in_latch: static D latch, transparent while G = 1, holds while G = 0 (own G inverter).} -300 -560 0 0 0.3 0.3 {}
T {Clocked-inverter input (X = not D), forward inverter X -> Q, clocked feedback Q -> X, QB buffered from Q.} -300 -530 0 0 0.3 0.3 {}
T {Hold after G falls: the input NMOS (gate G) turns off at once, its PMOS (gate GB) one inverter later.} -300 -500 0 0 0.3 0.3 {}
T {G and GB reach the clock gates by name. NMOS bodies at VSS, PMOS bodies at VDD.} -300 -470 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -340 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 340 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 320 0 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=G}
C {devices/opin.sym} 2200 -200 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 2200 0 0 0 {name=p6 lab=QB}
N -300 -340 1920 -340 {lab=VDD}
N -300 340 1920 340 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MGP W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MGP: G inverter: GB rises fast when G falls,
which ends the hold window} 30 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MGN: G inverter pull-down, minimum} 30 134 0 0 0.2 0.2 {}
N 20 -340 20 -100 {lab=VDD}
N 20 100 20 340 {lab=VSS}
N 20 -70 20 70 {lab=GB}
N -20 -100 -20 100 {lab=G}
N -300 0 -20 0 {lab=G}
N 20 0 140 0 {lab=GB}
C {devices/lab_pin.sym} 140 0 0 1 {name=l1 lab=GB}
N 320 0 400 0 {lab=D}
N 400 -220 400 220 {lab=D}
N 400 -220 480 -220 {lab=D}
N 400 220 480 220 {lab=D}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -220 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MIP1: input stage, data PMOS on the supply side;
minimum (no fight: feedback is off while G = 1)} 530 -186 0 0 0.2 0.2 {}
N 520 -340 520 -220 {lab=VDD}
N 520 -190 520 -110 {lab=IP}
C {devices/lab_wire.sym} 520 -140 0 1 {name=l2 lab=IP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -80 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MIP2: input stage clock PMOS next to X, minimum} 530 -46 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l3 lab=GB}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l4 lab=VDD}
N 520 -50 520 50 {lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MIN2: input stage clock NMOS next to X:
cuts the input the moment G falls} 530 114 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 80 0 0 {name=l5 lab=G}
C {devices/lab_pin.sym} 520 80 0 1 {name=l6 lab=VSS}
N 520 110 520 190 {lab=IN}
C {devices/lab_wire.sym} 520 160 0 1 {name=l7 lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MIN1: input stage, data NMOS, minimum} 530 254 0 0 0.2 0.2 {}
N 520 220 520 340 {lab=VSS}
N 520 0 980 0 {lab=X}
C {devices/lab_wire.sym} 880 0 0 0 {name=l8 lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -100 0 0 {name=MFP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MFP: forward inverter, inv_1 size:
Q drives eight decode inputs and wire} 1030 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MFN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MFN: forward inverter, inv_1 size} 1030 134 0 0 0.2 0.2 {}
N 1020 -340 1020 -100 {lab=VDD}
N 1020 100 1020 340 {lab=VSS}
N 1020 -70 1020 70 {lab=Q}
N 980 -100 980 100 {lab=X}
N 1020 0 1340 0 {lab=Q}
N 1340 -220 1340 300 {lab=Q}
N 1340 -220 1380 -220 {lab=Q}
N 1340 220 1380 220 {lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -220 0 0 {name=MKP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MKP1: feedback stage, minimum:
only holds X against leakage} 1430 -186 0 0 0.2 0.2 {}
N 1420 -340 1420 -220 {lab=VDD}
N 1420 -190 1420 -110 {lab=KP}
C {devices/lab_wire.sym} 1420 -140 0 1 {name=l9 lab=KP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -80 0 0 {name=MKP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MKP2: feedback clock PMOS, on while G = 0} 1430 -46 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l11 lab=VDD}
N 1420 -50 1420 50 {lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MKN2: feedback clock NMOS, on while GB = 1} 1430 114 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l12 lab=GB}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l13 lab=VSS}
N 1420 110 1420 190 {lab=KN}
C {devices/lab_wire.sym} 1420 160 0 1 {name=l14 lab=KN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MKN1: feedback stage, minimum} 1430 254 0 0 0.2 0.2 {}
N 1420 220 1420 340 {lab=VSS}
N 1420 0 1750 0 {lab=X}
N 1750 0 1750 -300 {lab=X}
N 760 -300 1750 -300 {lab=X}
N 760 -300 760 0 {lab=X}
N 1340 300 1840 300 {lab=Q}
N 1840 -200 1840 300 {lab=Q}
N 1840 0 1880 0 {lab=Q}
N 1840 -200 2200 -200 {lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -100 0 0 {name=MBP W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MBP: QB buffer, inv_1 size: drives
the other eight decode inputs} 1930 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MBN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MBN: QB buffer, inv_1 size} 1930 134 0 0 0.2 0.2 {}
N 1920 -340 1920 -100 {lab=VDD}
N 1920 100 1920 340 {lab=VSS}
N 1920 -70 1920 70 {lab=QB}
N 1880 -100 1880 100 {lab=Q}
N 1920 0 2200 0 {lab=QB}
