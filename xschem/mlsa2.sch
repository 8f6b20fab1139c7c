v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mlsa2: second-segment sense of one word (charge sharing, tail-switched PMOS-input latch, capture by completion)} -200 -1060 0 0 0.3 0.3 {}
T {MLSO closes Npass and shares ML1 into ML2; at STROBE the PMOS pair (tail switched by MLSO) regenerates ML2 against VREF;} -200 -1030 0 0 0.3 0.3 {}
T {the capture latch MQ is set by OB (ML2 > VREF) and cleared by OA, or by RSA AND RSB (a word: STROBE while MLSO is low,} -200 -1000 0 0 0.3 0.3 {}
T {design review R1; the dummy: MLRST while EVAL is low). MATCH changes only when the fired latch completes (design review F3)} -200 -970 0 0 0.3 0.3 {}
T {and holds until the next search's strobe. STROBE, MLSO, VREF, RSA, RSB, OA, OB and fire reach some gates by name.} -200 -940 0 0 0.3 0.3 {}
T {NMOS bodies at VSS, PMOS bodies at VDD.} -200 -910 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -800 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -200 -380 0 0 {name=p4 lab=MLRST}
C {devices/ipin.sym} -200 -600 0 0 {name=p5 lab=MLSO}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=STROBE}
C {devices/ipin.sym} -200 -80 0 0 {name=p8 lab=RSA}
C {devices/ipin.sym} -200 -40 0 0 {name=p9 lab=RSB}
C {devices/iopin.sym} -200 -680 0 1 {name=p10 lab=ML1}
C {devices/iopin.sym} -200 -500 0 1 {name=p11 lab=ML2}
C {devices/opin.sym} 3450 -460 0 0 {name=p12 lab=MATCH}
T {charge sharing} 0 -870 0 0 0.3 0.3 {}
T {fire = NAND(STROBE, MLSO)} 1560 -870 0 0 0.3 0.3 {}
T {tail-switched PMOS-input latch} 760 -870 0 0 0.3 0.3 {}
T {capture latch MQ / MQB and MATCH output} 2300 -870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -600 0 0 {name=MPASS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Npass: minimum, ~6 kOhm, shares C1 into C2 in
< 0.1 ns (C1 C2 / (C1 + C2) ~6 fF); half the MLSO load of 0.84} 150 -566 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -380 0 0 {name=MRST2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ML2 reset: minimum,
clears ~40 fF in < 0.2 ns} 150 -346 0 0 0.2 0.2 {}
N -200 -680 140 -680 {lab=ML1}
N 140 -680 140 -630 {lab=ML1}
N -200 -600 100 -600 {lab=MLSO}
N 140 -600 250 -600 {lab=VSS}
C {devices/lab_pin.sym} 250 -600 0 1 {name=l1 lab=VSS}
N 140 -570 140 -540 {lab=ML2}
N 140 -540 140 -500 {lab=ML2}
N 140 -500 140 -410 {lab=ML2}
N -200 -500 140 -500 {lab=ML2}
N 140 -540 780 -540 {lab=ML2}
N -200 -380 100 -380 {lab=MLRST}
N 140 -380 140 -350 {lab=VSS}
N 140 -350 140 0 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -740 0 0 {name=MTPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND pull-up, STROBE side:
as MTPB} 1250 -846 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -740 0 0 {name=MTPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {fire = NAND(STROBE, MLSO): the pair fires at STROBE,
and only in a word that survived segment 1} 1690 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -630 0 0 {name=MTNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND stack, STROBE side: as MTNB} 1640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -550 0 0 {name=MTNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {fire = NAND(STROBE, MLSO): the pair fires at STROBE,
and only in a word that survived segment 1} 1560 -566 0 0 0.2 0.2 {}
N 1380 -770 1380 -800 {lab=VDD}
N 1380 -740 1380 -770 {lab=VDD}
N 1580 -770 1580 -800 {lab=VDD}
N 1580 -740 1580 -770 {lab=VDD}
N 1340 -740 1310 -740 {lab=STROBE}
C {devices/lab_pin.sym} 1310 -740 0 0 {name=l2 lab=STROBE}
N 1540 -740 1510 -740 {lab=MLSO}
C {devices/lab_pin.sym} 1510 -740 0 0 {name=l3 lab=MLSO}
N 1380 -710 1380 -690 {lab=fire}
N 1580 -710 1580 -690 {lab=fire}
N 1380 -690 1480 -690 {lab=fire}
N 1480 -690 1580 -690 {lab=fire}
N 1480 -690 1480 -660 {lab=fire}
N 1380 -690 1040 -690 {lab=fire}
C {devices/lab_wire.sym} 1200 -690 0 0 {name=l4 lab=fire}
N 1440 -630 1410 -630 {lab=STROBE}
C {devices/lab_pin.sym} 1410 -630 0 0 {name=l5 lab=STROBE}
N 1480 -630 1590 -630 {lab=VSS}
C {devices/lab_pin.sym} 1590 -630 0 1 {name=l6 lab=VSS}
N 1480 -600 1480 -580 {lab=T_x}
C {devices/lab_wire.sym} 1480 -590 0 0 {name=l7 lab=T_x}
N 1440 -550 1410 -550 {lab=MLSO}
C {devices/lab_pin.sym} 1410 -550 0 0 {name=l8 lab=MLSO}
N 1480 -550 1480 -520 {lab=VSS}
N 1480 -520 1480 -500 {lab=VSS}
C {devices/lab_pin.sym} 1480 -500 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -690 0 1 {name=MTAIL W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {switched tail: ~150 uA for the
~0.5 ns of a decision} 990 -656 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -540 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pair, ML2 side: PMOS for inputs near VREF (0.2 V);
W*L = 1 um2, 3-sigma offset ~30 mV against ~170 mV below
VREF (mismatch) and > 300 mV above (match); W/L = 4 for
current: W = 1, L = 1 halved the drain charge but took
1.7 ns to decide at ss_cold, extracted} 830 -506 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -540 0 1 {name=MPB W=2 L=0.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pair, VREF side: as MPA but L = 0.52, a few % weaker:
it cancels the latch's offset toward match (the tail's
kick on a floating ML2 against a decoupled VREF, and the
drawn latch): with ML2 floating it trips 10 to 24 mV
below VREF at four corners and 12 mV below to 2 mV above
at fs_hot, 9 or 17 latches firing (mlsa2_trip); 25 to 45
mV below at L = 0.5 with ML2 held through 20 kOhm} 1230 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -400 0 1 {name=MXA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch, cross-coupled PMOS: 0.84 for a quick regeneration (0.64 was 0.2 ns slower at ss_cold)} 810 -366 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -400 0 0 {name=MXB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch, cross-coupled PMOS: as MXA} 1190 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -280 0 1 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch, cross-coupled NMOS: minimum} 810 -246 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -280 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch, cross-coupled NMOS: minimum} 1190 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -280 0 0 {name=MRA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {OA held low while
not firing: minimum} 420 -300 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -280 0 1 {name=MRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {OB held low while
not firing: minimum} 1580 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -440 0 0 {name=MRPA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {the pair's drains reset:
no memory of the last decision} 470 -490 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -440 0 1 {name=MRPB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {the pair's drains reset:
no memory of the last decision} 1550 -450 0 0 0.2 0.2 {}
N 1000 -720 1000 -800 {lab=VDD}
N 1000 -690 1000 -720 {lab=VDD}
N 1000 -660 1000 -600 {lab=cs}
N 820 -600 1000 -600 {lab=cs}
N 1000 -600 1180 -600 {lab=cs}
C {devices/lab_wire.sym} 910 -600 0 0 {name=l10 lab=cs}
N 820 -570 820 -600 {lab=cs}
N 1180 -570 1180 -600 {lab=cs}
N 820 -540 930 -540 {lab=VDD}
C {devices/lab_pin.sym} 930 -540 0 1 {name=l11 lab=VDD}
N 1180 -540 1070 -540 {lab=VDD}
C {devices/lab_pin.sym} 1070 -540 0 0 {name=l12 lab=VDD}
N 1220 -540 1260 -540 {lab=VREF}
C {devices/lab_pin.sym} 1260 -540 0 1 {name=l13 lab=VREF}
N 820 -510 820 -470 {lab=pa}
N 820 -470 820 -430 {lab=pa}
N 820 -470 580 -470 {lab=pa}
C {devices/lab_wire.sym} 700 -470 0 0 {name=l14 lab=pa}
N 1180 -510 1180 -470 {lab=pb}
N 1180 -470 1180 -430 {lab=pb}
N 1180 -470 1420 -470 {lab=pb}
C {devices/lab_wire.sym} 1300 -470 0 0 {name=l15 lab=pb}
N 820 -400 720 -400 {lab=VDD}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l16 lab=VDD}
N 1180 -400 1280 -400 {lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l17 lab=VDD}
N 820 -370 820 -350 {lab=OA}
N 820 -350 820 -330 {lab=OA}
N 820 -330 820 -310 {lab=OA}
N 820 -350 920 -350 {lab=OA}
N 920 -350 1140 -400 {lab=OA}
N 920 -350 1140 -280 {lab=OA}
N 540 -330 820 -330 {lab=OA}
N 540 -330 540 -310 {lab=OA}
C {devices/lab_wire.sym} 700 -330 0 0 {name=l18 lab=OA}
N 1180 -370 1180 -350 {lab=OB}
N 1180 -350 1180 -330 {lab=OB}
N 1180 -330 1180 -310 {lab=OB}
N 1180 -350 1080 -350 {lab=OB}
N 1080 -350 860 -400 {lab=OB}
N 1080 -350 860 -280 {lab=OB}
N 1460 -330 1180 -330 {lab=OB}
N 1460 -330 1460 -310 {lab=OB}
C {devices/lab_wire.sym} 1300 -330 0 0 {name=l19 lab=OB}
N 820 -280 820 -250 {lab=VSS}
N 820 -250 820 0 {lab=VSS}
N 1180 -280 1180 -250 {lab=VSS}
N 1180 -250 1180 0 {lab=VSS}
N 540 -280 540 -250 {lab=VSS}
N 540 -250 540 0 {lab=VSS}
N 1460 -280 1460 -250 {lab=VSS}
N 1460 -250 1460 0 {lab=VSS}
N 500 -280 470 -280 {lab=fire}
C {devices/lab_pin.sym} 470 -280 0 0 {name=l20 lab=fire}
N 1500 -280 1530 -280 {lab=fire}
C {devices/lab_pin.sym} 1530 -280 0 1 {name=l21 lab=fire}
N 540 -440 510 -440 {lab=fire}
C {devices/lab_pin.sym} 510 -440 0 0 {name=l22 lab=fire}
N 580 -440 580 -410 {lab=VSS}
N 580 -410 580 -390 {lab=VSS}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l23 lab=VSS}
N 1460 -440 1490 -440 {lab=fire}
C {devices/lab_pin.sym} 1490 -440 0 1 {name=l24 lab=fire}
N 1420 -440 1420 -410 {lab=VSS}
N 1420 -410 1420 -390 {lab=VSS}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2430 -720 0 0 {name=MQP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {capture: OA (ML2 below VREF) clears MQ;
minimum, OA's load equals OB's} 2560 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2430 -620 0 0 {name=MQP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {capture clear by
RSA AND RSB; minimum} 2610 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -620 0 0 {name=MQP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {capture clear by
RSA AND RSB; minimum} 2055 -630 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2470 -520 0 1 {name=MQP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {capture latch feedback,
MQ = NOT MQB when idle; minimum} 2290 -530 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2210 -400 0 0 {name=MQN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {capture: OA clears MQ;
minimum} 2240 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1910 -400 0 0 {name=MQN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {capture clear by RSA AND RSB; minimum} 1940 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1910 -300 0 0 {name=MQN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {capture clear by RSA AND RSB; minimum} 1940 -266 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2470 -400 0 1 {name=MQN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {capture latch feedback,
MQ = NOT MQB when idle; minimum} 2480 -366 0 0 0.2 0.2 {}
N 2450 -750 2450 -800 {lab=VDD}
N 2450 -720 2450 -750 {lab=VDD}
N 2410 -720 2380 -720 {lab=OA}
C {devices/lab_pin.sym} 2380 -720 0 0 {name=l26 lab=OA}
N 2450 -690 2450 -670 {lab=Q_p1}
N 2450 -670 2450 -650 {lab=Q_p1}
N 2170 -650 2170 -670 {lab=Q_p1}
N 2170 -670 2450 -670 {lab=Q_p1}
C {devices/lab_wire.sym} 2310 -670 0 0 {name=l27 lab=Q_p1}
N 2410 -620 2380 -620 {lab=RSA}
C {devices/lab_pin.sym} 2380 -620 0 0 {name=l28 lab=RSA}
N 2450 -620 2560 -620 {lab=VDD}
C {devices/lab_pin.sym} 2560 -620 0 1 {name=l29 lab=VDD}
N 2130 -620 2100 -620 {lab=RSB}
C {devices/lab_pin.sym} 2100 -620 0 0 {name=l30 lab=RSB}
N 2170 -620 2280 -620 {lab=VDD}
C {devices/lab_pin.sym} 2280 -620 0 1 {name=l31 lab=VDD}
N 2450 -590 2450 -570 {lab=Q_p2}
N 2450 -570 2450 -550 {lab=Q_p2}
N 2170 -590 2170 -570 {lab=Q_p2}
N 2170 -570 2450 -570 {lab=Q_p2}
C {devices/lab_wire.sym} 2310 -570 0 0 {name=l32 lab=Q_p2}
N 2450 -520 2340 -520 {lab=VDD}
C {devices/lab_pin.sym} 2340 -520 0 0 {name=l33 lab=VDD}
N 2450 -490 2450 -470 {lab=MQ}
N 2450 -470 2450 -450 {lab=MQ}
N 2450 -450 2450 -430 {lab=MQ}
N 2450 -450 2230 -450 {lab=MQ}
N 2230 -450 1930 -450 {lab=MQ}
N 2230 -450 2230 -430 {lab=MQ}
N 1930 -450 1930 -430 {lab=MQ}
N 2450 -470 2550 -470 {lab=MQ}
N 2550 -470 2810 -520 {lab=MQ}
N 2550 -470 2810 -400 {lab=MQ}
C {devices/lab_wire.sym} 2500 -470 0 0 {name=l34 lab=MQ}
N 2190 -400 2160 -400 {lab=OA}
C {devices/lab_pin.sym} 2160 -400 0 0 {name=l35 lab=OA}
N 2230 -400 2230 -370 {lab=VSS}
N 2230 -370 2230 0 {lab=VSS}
N 1890 -400 1860 -400 {lab=RSA}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l36 lab=RSA}
N 1930 -400 2040 -400 {lab=VSS}
C {devices/lab_pin.sym} 2040 -400 0 1 {name=l37 lab=VSS}
N 1930 -370 1930 -330 {lab=Q_x}
C {devices/lab_wire.sym} 1930 -350 0 0 {name=l38 lab=Q_x}
N 1890 -300 1860 -300 {lab=RSB}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l39 lab=RSB}
N 1930 -300 1930 -270 {lab=VSS}
N 1930 -270 1930 0 {lab=VSS}
N 2450 -400 2450 -370 {lab=VSS}
N 2450 -370 2450 0 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -620 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {capture: OB (ML2 above VREF) sets it (MQB low);
minimum, OB's load equals OA's} 2860 -586 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -520 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {capture latch feedback,
MQB = NOT MQ when idle; minimum} 3010 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2830 -400 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {capture latch feedback,
MQB = NOT MQ when idle; minimum} 2860 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -400 0 1 {name=MBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {capture: OB sets it;
minimum} 3050 -320 0 0 0.2 0.2 {}
N 2850 -650 2850 -800 {lab=VDD}
N 2850 -620 2850 -650 {lab=VDD}
N 2810 -620 2780 -620 {lab=OB}
C {devices/lab_pin.sym} 2780 -620 0 0 {name=l40 lab=OB}
N 2850 -590 2850 -550 {lab=B_p}
C {devices/lab_wire.sym} 2850 -570 0 0 {name=l41 lab=B_p}
N 2850 -520 2960 -520 {lab=VDD}
C {devices/lab_pin.sym} 2960 -520 0 1 {name=l42 lab=VDD}
N 2850 -490 2850 -470 {lab=MQB}
N 2850 -470 2850 -450 {lab=MQB}
N 2850 -450 2850 -430 {lab=MQB}
N 2850 -470 2750 -470 {lab=MQB}
N 2750 -470 2490 -520 {lab=MQB}
N 2750 -470 2490 -400 {lab=MQB}
N 2850 -450 3040 -450 {lab=MQB}
N 3040 -450 3040 -430 {lab=MQB}
N 3040 -450 3280 -450 {lab=MQB}
C {devices/lab_wire.sym} 3160 -450 0 0 {name=l43 lab=MQB}
N 2850 -400 2850 -370 {lab=VSS}
N 2850 -370 2850 0 {lab=VSS}
N 3080 -400 3110 -400 {lab=OB}
C {devices/lab_pin.sym} 3110 -400 0 1 {name=l44 lab=OB}
N 3040 -400 3040 -370 {lab=VSS}
N 3040 -370 3040 0 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -520 0 0 {name=MOP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MATCH output: drives ~10 fF and a gate} 3420 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -400 0 0 {name=MON W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MATCH output: drives ~10 fF and a gate} 3330 -366 0 0 0.2 0.2 {}
N 3320 -550 3320 -800 {lab=VDD}
N 3320 -520 3320 -550 {lab=VDD}
N 3280 -520 3280 -450 {lab=MQB}
N 3280 -450 3280 -400 {lab=MQB}
N 3320 -490 3320 -460 {lab=MATCH}
N 3320 -460 3320 -430 {lab=MATCH}
N 3320 -460 3450 -460 {lab=MATCH}
N 3320 -400 3320 -370 {lab=VSS}
N 3320 -370 3320 0 {lab=VSS}
N -200 -800 1000 -800 {lab=VDD}
N 1000 -800 1380 -800 {lab=VDD}
N 1380 -800 1580 -800 {lab=VDD}
N 1580 -800 2450 -800 {lab=VDD}
N 2450 -800 2850 -800 {lab=VDD}
N 2850 -800 3320 -800 {lab=VDD}
N -200 0 140 0 {lab=VSS}
N 140 0 540 0 {lab=VSS}
N 540 0 820 0 {lab=VSS}
N 820 0 1180 0 {lab=VSS}
N 1180 0 1460 0 {lab=VSS}
N 1460 0 1930 0 {lab=VSS}
N 1930 0 2230 0 {lab=VSS}
N 2230 0 2450 0 {lab=VSS}
N 2450 0 2850 0 {lab=VSS}
N 2850 0 3040 0 {lab=VSS}
N 3040 0 3320 0 {lab=VSS}
