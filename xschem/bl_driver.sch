v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bl_driver: one column's write data. Two static latches (transparent while WDG = 1) keep WD and WX;} -300 -620 0 0 0.3 0.3 {}
T {while WCLK = 1: BLA = A, BLAB = not A, BLB = B, BLBB = not B, with A = WD and not WX, B = not WD and not WX;} -300 -590 0 0 0.3 0.3 {}
T {while WCLK = 0 all four bitlines rest high (each final gate has a WCLK PMOS to VDD).} -300 -560 0 0 0.3 0.3 {}
T {Latch nodes: XD = not WD (storage), QD = WD; XX = not WX (storage), QX = WX.} -300 -530 0 0 0.3 0.3 {}
T {Top: the WDG inverter and the two latches, drawn as in_latch. Bottom: the WCLK buffer and the four final gates; WDG, GB and} -300 -490 0 0 0.3 0.3 {}
T {the latch nodes QD, XD, QX, XX reach the gates by name. NMOS bodies at VSS, PMOS bodies at VDD.} -300 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -340 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 340 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=WDG}
C {devices/ipin.sym} -300 950 0 0 {name=p4 lab=WCLK}
C {devices/ipin.sym} 320 0 0 0 {name=p5 lab=WD}
C {devices/ipin.sym} 2120 0 0 0 {name=p6 lab=WX}
C {devices/opin.sym} 2950 900 0 0 {name=p7 lab=BLA}
C {devices/opin.sym} 1650 880 0 0 {name=p8 lab=BLAB}
C {devices/opin.sym} 5250 900 0 0 {name=p9 lab=BLB}
C {devices/opin.sym} 4050 880 0 0 {name=p10 lab=BLBB}
N -300 -340 3220 -340 {lab=VDD}
N -300 340 3220 340 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MGP W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MGP: WDG inverter for both latches: GB rises
fast when WDG falls, which ends the hold window} 30 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MGN: WDG inverter pull-down, minimum} 30 134 0 0 0.2 0.2 {}
N 20 -340 20 -100 {lab=VDD}
N 20 100 20 340 {lab=VSS}
N 20 -70 20 70 {lab=GB}
N -20 -100 -20 100 {lab=WDG}
N -300 0 -20 0 {lab=WDG}
N 20 0 140 0 {lab=GB}
C {devices/lab_pin.sym} 140 0 0 1 {name=l1 lab=GB}
N 320 0 400 0 {lab=WD}
N 400 -220 400 220 {lab=WD}
N 400 -220 480 -220 {lab=WD}
N 400 220 480 220 {lab=WD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -220 0 0 {name=MDIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MDIP1: WD latch input stage, minimum
(feedback is off while WDG = 1)} 530 -186 0 0 0.2 0.2 {}
N 520 -340 520 -220 {lab=VDD}
N 520 -190 520 -110 {lab=DIP}
C {devices/lab_wire.sym} 520 -140 0 1 {name=l2 lab=DIP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -80 0 0 {name=MDIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MDIP2: WD latch input clock PMOS
next to XD, minimum} 530 -46 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l3 lab=GB}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l4 lab=VDD}
N 520 -50 520 50 {lab=XD}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MDIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDIN2: WD latch input clock NMOS next
to XD: cuts the input the moment WDG falls} 530 114 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 80 0 0 {name=l5 lab=WDG}
C {devices/lab_pin.sym} 520 80 0 1 {name=l6 lab=VSS}
N 520 110 520 190 {lab=DIN}
C {devices/lab_wire.sym} 520 160 0 1 {name=l7 lab=DIN}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MDIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDIN1: WD latch input data NMOS, minimum} 530 254 0 0 0.2 0.2 {}
N 520 220 520 340 {lab=VSS}
N 520 0 980 0 {lab=XD}
C {devices/lab_wire.sym} 880 0 0 0 {name=l8 lab=XD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -100 0 0 {name=MDFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MDFP: WD latch forward inverter, minimum:
QD drives two driver gates in this cell} 1030 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MDFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDFN: WD latch forward inverter,
minimum} 1030 134 0 0 0.2 0.2 {}
N 1020 -340 1020 -100 {lab=VDD}
N 1020 100 1020 340 {lab=VSS}
N 1020 -70 1020 70 {lab=QD}
N 980 -100 980 100 {lab=XD}
N 1020 0 1340 0 {lab=QD}
C {devices/lab_wire.sym} 1250 0 0 0 {name=l9 lab=QD}
N 1340 -220 1340 220 {lab=QD}
N 1340 -220 1380 -220 {lab=QD}
N 1340 220 1380 220 {lab=QD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -220 0 0 {name=MDKP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MDKP1: WD latch feedback, minimum:
holds XD against leakage only} 1430 -186 0 0 0.2 0.2 {}
N 1420 -340 1420 -220 {lab=VDD}
N 1420 -190 1420 -110 {lab=DKP}
C {devices/lab_wire.sym} 1420 -140 0 1 {name=l10 lab=DKP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -80 0 0 {name=MDKP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MDKP2: WD latch feedback clock
PMOS, on while WDG = 0} 1430 -46 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l11 lab=WDG}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l12 lab=VDD}
N 1420 -50 1420 50 {lab=XD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MDKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDKN2: WD latch feedback clock
NMOS, on while GB = 1} 1430 114 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l13 lab=GB}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l14 lab=VSS}
N 1420 110 1420 190 {lab=DKN}
C {devices/lab_wire.sym} 1420 160 0 1 {name=l15 lab=DKN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MDKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDKN1: WD latch feedback, minimum} 1430 254 0 0 0.2 0.2 {}
N 1420 220 1420 340 {lab=VSS}
N 1420 0 1750 0 {lab=XD}
N 1750 0 1750 -300 {lab=XD}
N 760 -300 1750 -300 {lab=XD}
N 760 -300 760 0 {lab=XD}
N 2120 0 2200 0 {lab=WX}
N 2200 -220 2200 220 {lab=WX}
N 2200 -220 2280 -220 {lab=WX}
N 2200 220 2280 220 {lab=WX}
T {MXIP1, MXIP2, MXIN1, MXIN2, MXFP, MXFN,
MXKP1, MXKP2, MXKN1, MXKN2: WX latch,
sized as the WD latch} 2830 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -220 0 0 {name=MXIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 2320 -340 2320 -220 {lab=VDD}
N 2320 -190 2320 -110 {lab=XIP}
C {devices/lab_wire.sym} 2320 -140 0 1 {name=l16 lab=XIP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -80 0 0 {name=MXIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -80 0 0 {name=l17 lab=GB}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l18 lab=VDD}
N 2320 -50 2320 50 {lab=XX}
C {sky130_fd_pr/nfet_01v8.sym} 2300 80 0 0 {name=MXIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l19 lab=WDG}
C {devices/lab_pin.sym} 2320 80 0 1 {name=l20 lab=VSS}
N 2320 110 2320 190 {lab=XIN}
C {devices/lab_wire.sym} 2320 160 0 1 {name=l21 lab=XIN}
C {sky130_fd_pr/nfet_01v8.sym} 2300 220 0 0 {name=MXIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2320 220 2320 340 {lab=VSS}
N 2320 0 2780 0 {lab=XX}
C {devices/lab_wire.sym} 2680 0 0 0 {name=l22 lab=XX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -100 0 0 {name=MXFP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MXFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 -340 2820 -100 {lab=VDD}
N 2820 100 2820 340 {lab=VSS}
N 2820 -70 2820 70 {lab=QX}
N 2780 -100 2780 100 {lab=XX}
N 2820 0 3140 0 {lab=QX}
C {devices/lab_wire.sym} 3050 0 0 0 {name=l23 lab=QX}
N 3140 -220 3140 220 {lab=QX}
N 3140 -220 3180 -220 {lab=QX}
N 3140 220 3180 220 {lab=QX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -220 0 0 {name=MXKP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 3220 -340 3220 -220 {lab=VDD}
N 3220 -190 3220 -110 {lab=XKP}
C {devices/lab_wire.sym} 3220 -140 0 1 {name=l24 lab=XKP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -80 0 0 {name=MXKP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 -80 0 0 {name=l25 lab=WDG}
C {devices/lab_pin.sym} 3220 -80 0 1 {name=l26 lab=VDD}
N 3220 -50 3220 50 {lab=XX}
C {sky130_fd_pr/nfet_01v8.sym} 3200 80 0 0 {name=MXKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 80 0 0 {name=l27 lab=GB}
C {devices/lab_pin.sym} 3220 80 0 1 {name=l28 lab=VSS}
N 3220 110 3220 190 {lab=XKN}
C {devices/lab_wire.sym} 3220 160 0 1 {name=l29 lab=XKN}
C {sky130_fd_pr/nfet_01v8.sym} 3200 220 0 0 {name=MXKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3220 220 3220 340 {lab=VSS}
N 3220 0 3550 0 {lab=XX}
N 3550 0 3550 -300 {lab=XX}
N 2560 -300 3550 -300 {lab=XX}
N 2560 -300 2560 0 {lab=XX}
N -300 600 5120 600 {lab=VDD}
C {devices/lab_pin.sym} -300 600 0 0 {name=l30 lab=VDD}
N -300 1500 5120 1500 {lab=VSS}
C {devices/lab_pin.sym} -300 1500 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MCP1 W=0.64 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MCP1: WCLK buffer first stage, small:
one gate load on the WCLK line per column} 30 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MCN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MCN1: WCLK buffer first stage} 30 1135 0 0 0.2 0.2 {}
N 20 600 20 800 {lab=VDD}
N 20 1100 20 1500 {lab=VSS}
N 20 830 20 1070 {lab=CKB}
N -20 800 -20 1100 {lab=WCLK}
N -300 950 -20 950 {lab=WCLK}
N 20 950 480 950 {lab=CKB}
C {devices/lab_wire.sym} 300 950 0 0 {name=l32 lab=CKB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 800 0 0 {name=MCP2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MCP2: WCLK buffer second stage: drives the
four final gates' clock inputs (~12 fF, est.)} 530 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MCN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MCN2: WCLK buffer second stage: a fast
fall releases the bitlines high} 530 1135 0 0 0.2 0.2 {}
N 520 600 520 800 {lab=VDD}
N 520 1100 520 1500 {lab=VSS}
N 520 830 520 1070 {lab=CK}
N 480 800 480 1100 {lab=CKB}
N 520 950 900 950 {lab=CK}
C {devices/lab_wire.sym} 800 950 0 0 {name=l33 lab=CK}
N 900 950 900 1000 {lab=CK}
N 900 1000 1460 1000 {lab=CK}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l34 lab=QD}
N 900 1100 1460 1100 {lab=QD}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l35 lab=XX}
N 900 1200 1460 1200 {lab=XX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 800 0 0 {name=MABC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 800 0 0 {name=MABD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 800 0 0 {name=MABX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1000 0 0 {name=MAB3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1100 0 0 {name=MAB2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1200 0 0 {name=MAB1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MAB3: BLAB = NAND3(CK, QD, XX), clock on top; 1.0 um each
for ~25 fF of bitline (16 access drains + ~20 fF wire, est.)
MAB2, MAB1: BLAB stack, as MAB3
MABC: BLAB rest-high PMOS, 1.0 um hvt: returns the bitline
to VDD early in the low phase
MABD: BLAB data pull-up, minimum: only holds a high
bitline during the write
MABX: BLAB data pull-up, as MABD} 1530 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 1000 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1500 1100 0 1 {name=l37 lab=VSS}
N 1020 600 1020 800 {lab=VDD}
N 1180 600 1180 800 {lab=VDD}
N 1340 600 1340 800 {lab=VDD}
N 980 800 980 1000 {lab=CK}
N 1140 800 1140 1100 {lab=QD}
N 1300 800 1300 1200 {lab=XX}
N 1020 830 1020 880 {lab=BLAB}
N 1180 830 1180 880 {lab=BLAB}
N 1340 830 1340 880 {lab=BLAB}
N 1020 880 1650 880 {lab=BLAB}
N 1500 880 1500 970 {lab=BLAB}
N 1500 1030 1500 1070 {lab=AB1}
C {devices/lab_wire.sym} 1500 1050 0 0 {name=l38 lab=AB1}
N 1500 1130 1500 1170 {lab=AB2}
C {devices/lab_wire.sym} 1500 1150 0 0 {name=l39 lab=AB2}
N 1500 1200 1500 1500 {lab=VSS}
C {devices/lab_pin.sym} 2100 1000 0 0 {name=l40 lab=CK}
N 2100 1000 2580 1000 {lab=CK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 800 0 0 {name=MAC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 720 0 0 {name=MAP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 820 0 0 {name=MAP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=MA3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1130 0 0 {name=MA2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1130 0 0 {name=MA1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MA3: BLA = not(CK and (XD or QX)), clock on top,
sized as the NAND3 stacks
MA2: BLA pull-down branch XD (WD = 0)
MA1: BLA pull-down branch QX (WX = 1)
MAC: BLA rest-high PMOS, as MABC
MAP2: BLA data pull-up pair in series, 2x minimum
each: holds a high bitline during the write
MAP1: BLA data pull-up pair, as MAP2} 2860 1180 0 0 0.2 0.2 {}
N 2220 600 2220 800 {lab=VDD}
N 2180 800 2180 1000 {lab=CK}
N 2220 830 2220 900 {lab=BLA}
N 2420 600 2420 720 {lab=VDD}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l41 lab=QX}
N 2420 750 2420 790 {lab=AP1}
C {devices/lab_wire.sym} 2420 770 0 0 {name=l42 lab=AP1}
C {devices/lab_pin.sym} 2380 820 0 0 {name=l43 lab=XD}
C {devices/lab_pin.sym} 2420 820 0 1 {name=l44 lab=VDD}
N 2420 850 2420 900 {lab=BLA}
N 2220 900 2950 900 {lab=BLA}
N 2620 900 2620 970 {lab=BLA}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l45 lab=VSS}
N 2620 1030 2620 1100 {lab=A1}
N 2620 1070 2820 1070 {lab=A1}
N 2820 1070 2820 1100 {lab=A1}
C {devices/lab_wire.sym} 2720 1070 0 0 {name=l46 lab=A1}
C {devices/lab_pin.sym} 2580 1130 0 0 {name=l47 lab=XD}
C {devices/lab_pin.sym} 2780 1130 0 0 {name=l48 lab=QX}
N 2620 1130 2620 1500 {lab=VSS}
N 2820 1130 2820 1500 {lab=VSS}
C {devices/lab_pin.sym} 3300 1000 0 0 {name=l49 lab=CK}
N 3300 1000 3860 1000 {lab=CK}
C {devices/lab_pin.sym} 3300 1100 0 0 {name=l50 lab=XD}
N 3300 1100 3860 1100 {lab=XD}
C {devices/lab_pin.sym} 3300 1200 0 0 {name=l51 lab=XX}
N 3300 1200 3860 1200 {lab=XX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 800 0 0 {name=MBBC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3560 800 0 0 {name=MBBD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3720 800 0 0 {name=MBBX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1000 0 0 {name=MBB3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1100 0 0 {name=MBB2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1200 0 0 {name=MBB1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MBB3: BLBB = NAND3(CK, XD, XX), sized as BLAB
MBB2, MBB1: BLBB stack, as MAB3
MBBC: BLBB rest-high PMOS, as MABC
MBBD, MBBX: BLBB data pull-up, as MABD} 3930 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3900 1000 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 3900 1100 0 1 {name=l53 lab=VSS}
N 3420 600 3420 800 {lab=VDD}
N 3580 600 3580 800 {lab=VDD}
N 3740 600 3740 800 {lab=VDD}
N 3380 800 3380 1000 {lab=CK}
N 3540 800 3540 1100 {lab=XD}
N 3700 800 3700 1200 {lab=XX}
N 3420 830 3420 880 {lab=BLBB}
N 3580 830 3580 880 {lab=BLBB}
N 3740 830 3740 880 {lab=BLBB}
N 3420 880 4050 880 {lab=BLBB}
N 3900 880 3900 970 {lab=BLBB}
N 3900 1030 3900 1070 {lab=BB1}
C {devices/lab_wire.sym} 3900 1050 0 0 {name=l54 lab=BB1}
N 3900 1130 3900 1170 {lab=BB2}
C {devices/lab_wire.sym} 3900 1150 0 0 {name=l55 lab=BB2}
N 3900 1200 3900 1500 {lab=VSS}
C {devices/lab_pin.sym} 4400 1000 0 0 {name=l56 lab=CK}
N 4400 1000 4880 1000 {lab=CK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 800 0 0 {name=MBC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4700 720 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4700 820 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1000 0 0 {name=MB3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1130 0 0 {name=MB2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1130 0 0 {name=MB1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MB3: BLB = not(CK and (QD or QX)), sized as BLA
MB2: BLB pull-down branch QD (WD = 1)
MB1: BLB pull-down branch QX (WX = 1)
MBC: BLB rest-high PMOS, as MABC
MBP2, MBP1: BLB data pull-up pair, as MAP2} 5160 1180 0 0 0.2 0.2 {}
N 4520 600 4520 800 {lab=VDD}
N 4480 800 4480 1000 {lab=CK}
N 4520 830 4520 900 {lab=BLB}
N 4720 600 4720 720 {lab=VDD}
C {devices/lab_pin.sym} 4680 720 0 0 {name=l57 lab=QX}
N 4720 750 4720 790 {lab=BP1}
C {devices/lab_wire.sym} 4720 770 0 0 {name=l58 lab=BP1}
C {devices/lab_pin.sym} 4680 820 0 0 {name=l59 lab=QD}
C {devices/lab_pin.sym} 4720 820 0 1 {name=l60 lab=VDD}
N 4720 850 4720 900 {lab=BLB}
N 4520 900 5250 900 {lab=BLB}
N 4920 900 4920 970 {lab=BLB}
C {devices/lab_pin.sym} 4920 1000 0 1 {name=l61 lab=VSS}
N 4920 1030 4920 1100 {lab=B1}
N 4920 1070 5120 1070 {lab=B1}
N 5120 1070 5120 1100 {lab=B1}
C {devices/lab_wire.sym} 5020 1070 0 0 {name=l62 lab=B1}
C {devices/lab_pin.sym} 4880 1130 0 0 {name=l63 lab=QD}
C {devices/lab_pin.sym} 5080 1130 0 0 {name=l64 lab=QX}
N 4920 1130 4920 1500 {lab=VSS}
N 5120 1130 5120 1500 {lab=VSS}
