v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sl_driver: one column's key and mask latches and searchline drivers; no precharge phase,} -300 -700 0 0 0.3 0.3 {}
T {so a line moves only when its bit changes, and only in the low phase before a search, while the match} -300 -670 0 0 0.3 0.3 {}
T {lines are held in reset; the latches hold from the CLK rise. KMASK = 1 or PD = 1 holds SL = SLB = 0.} -300 -640 0 0 0.3 0.3 {}
T {KG and its complement KGB (from this cell) reach every column; no local clock inverter, so KG and KGB drive only the latch gates.} -300 -610 0 0 0.3 0.3 {}
T {Top: the key latch (KEY) and the mask latch (KMASK), each a pass gate, two inverters and a keeper pass gate. Bottom: the two NAND3s} -300 -570 0 0 0.3 0.3 {}
T {and the line drivers; K_f, kb, mb, PDB, KG and KGB reach their gates by name. NMOS bodies at VSS, PMOS bodies at VDD.} -300 -540 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 180 -100 0 0 {name=p3 lab=KG}
C {devices/ipin.sym} 420 -100 0 1 {name=p4 lab=KGB}
C {devices/ipin.sym} -100 1200 0 0 {name=p5 lab=PDB}
C {devices/ipin.sym} -300 -130 0 0 {name=p6 lab=KEY}
C {devices/ipin.sym} 1500 -130 0 0 {name=p7 lab=KMASK}
C {devices/opin.sym} 1100 950 0 0 {name=p8 lab=SL}
C {devices/opin.sym} 2800 950 0 0 {name=p9 lab=SLB}
N -300 -400 2920 -400 {lab=VDD}
N -300 400 2920 400 {lab=VSS}
N -300 -130 380 -130 {lab=KEY}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MKT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 2 0 {name=MKT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MKT1N, MKT1P: latch input gate,
open while KG is high: minimum} 200 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l2 lab=VDD}
N 220 -70 580 -70 {lab=k}
C {devices/lab_wire.sym} 460 -70 0 0 {name=l3 lab=k}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MKI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MKI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MKI1N, MKI1P: key latch: minimum;
KG opens it only in the low
phase before a search} 640 40 0 0 0.2 0.2 {}
N 620 -400 620 -200 {lab=VDD}
N 620 0 620 400 {lab=VSS}
N 620 -170 620 -30 {lab=kb}
N 580 -200 580 0 {lab=k}
N 620 -100 1080 -100 {lab=kb}
C {devices/lab_wire.sym} 850 -100 0 0 {name=l4 lab=kb}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MKI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MKI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MKI2N, MKI2P: latch keeper
and true output: minimum} 1140 40 0 0 0.2 0.2 {}
N 1120 -400 1120 -200 {lab=VDD}
N 1120 0 1120 400 {lab=VSS}
N 1120 -170 1120 -30 {lab=K_f}
N 1080 -200 1080 0 {lab=kb}
N 1120 -100 1400 -100 {lab=K_f}
C {devices/lab_wire.sym} 1300 -100 0 0 {name=l5 lab=K_f}
N 1400 -100 1400 180 {lab=K_f}
N 940 180 1400 180 {lab=K_f}
N 940 180 940 220 {lab=K_f}
C {sky130_fd_pr/nfet_01v8.sym} 740 250 0 0 {name=MKT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 250 2 0 {name=MKT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MKT2N, MKT2P: latch keeper gate,
closed while KG is high: minimum} 720 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 250 0 0 {name=l6 lab=KGB}
C {devices/lab_pin.sym} 760 250 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 980 250 0 1 {name=l8 lab=KG}
C {devices/lab_pin.sym} 940 250 0 0 {name=l9 lab=VDD}
N 760 220 940 220 {lab=K_f}
N 500 280 940 280 {lab=k}
N 500 -70 500 280 {lab=k}
N 1500 -130 2180 -130 {lab=KMASK}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MMT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 2 0 {name=MMT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MMT1N, MMT1P: latch input gate,
open while KG is high: minimum} 2000 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l10 lab=KG}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l12 lab=KGB}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l13 lab=VDD}
N 2020 -70 2380 -70 {lab=m}
C {devices/lab_wire.sym} 2260 -70 0 0 {name=l14 lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MMI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MMI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MMI1N, MMI1P: mask latch:
minimum} 2440 40 0 0 0.2 0.2 {}
N 2420 -400 2420 -200 {lab=VDD}
N 2420 0 2420 400 {lab=VSS}
N 2420 -170 2420 -30 {lab=mb}
N 2380 -200 2380 0 {lab=m}
N 2420 -100 2880 -100 {lab=mb}
C {devices/lab_wire.sym} 2650 -100 0 0 {name=l15 lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MMI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MMI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MMI2N, MMI2P: latch keeper
and true output: minimum} 2940 40 0 0 0.2 0.2 {}
N 2920 -400 2920 -200 {lab=VDD}
N 2920 0 2920 400 {lab=VSS}
N 2920 -170 2920 -30 {lab=M_f}
N 2880 -200 2880 0 {lab=mb}
N 2920 -100 3200 -100 {lab=M_f}
C {devices/lab_wire.sym} 3100 -100 0 0 {name=l16 lab=M_f}
N 3200 -100 3200 180 {lab=M_f}
N 2740 180 3200 180 {lab=M_f}
N 2740 180 2740 220 {lab=M_f}
C {sky130_fd_pr/nfet_01v8.sym} 2540 250 0 0 {name=MMT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 250 2 0 {name=MMT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MMT2N, MMT2P: latch keeper gate,
closed while KG is high: minimum} 2520 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 250 0 0 {name=l17 lab=KGB}
C {devices/lab_pin.sym} 2560 250 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2780 250 0 1 {name=l19 lab=KG}
C {devices/lab_pin.sym} 2740 250 0 0 {name=l20 lab=VDD}
N 2560 220 2740 220 {lab=M_f}
N 2300 280 2740 280 {lab=m}
N 2300 -70 2300 280 {lab=m}
N -300 600 2620 600 {lab=VDD}
C {devices/lab_pin.sym} -300 600 0 0 {name=l21 lab=VDD}
N -300 1400 2620 1400 {lab=VSS}
C {devices/lab_pin.sym} -300 1400 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -100 1000 0 0 {name=l23 lab=K_f}
N -100 1000 460 1000 {lab=K_f}
C {devices/lab_pin.sym} -100 1100 0 0 {name=l24 lab=mb}
N -100 1100 460 1100 {lab=mb}
N -100 1200 460 1200 {lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MAPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 800 0 0 {name=MAPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 800 0 0 {name=MAPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=MANA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1100 0 0 {name=MANB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=MANC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MANA, MANB, MANC, MAPA, MAPB, MAPC:
SL = KEY and not KMASK and not PD:
0.84 series stack; the pull-ups at the
minimum 0.42 (one alone lifts sln onto
MA1's 1.9 um of gate; less gate on K_f,
kb, mb and drain on sln per key change)} 530 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l26 lab=VSS}
N 20 600 20 800 {lab=VDD}
N 180 600 180 800 {lab=VDD}
N 340 600 340 800 {lab=VDD}
N -20 800 -20 1000 {lab=K_f}
N 140 800 140 1100 {lab=mb}
N 300 800 300 1200 {lab=PDB}
N 20 830 20 880 {lab=sln}
N 180 830 180 880 {lab=sln}
N 340 830 340 880 {lab=sln}
N 20 880 880 880 {lab=sln}
C {devices/lab_wire.sym} 700 880 0 0 {name=l27 lab=sln}
N 500 880 500 970 {lab=sln}
N 500 1030 500 1070 {lab=A_x1}
C {devices/lab_wire.sym} 500 1050 0 0 {name=l28 lab=A_x1}
N 500 1130 500 1170 {lab=A_x2}
C {devices/lab_wire.sym} 500 1150 0 0 {name=l29 lab=A_x2}
N 500 1200 500 1400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MA1P W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MA1N W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MA1N: SL driver: 17 compare gates (~15 fF) and ~8 fF of wire in < 0.2 ns;
0.64/1.26, as small as the 0.5 ns key set-up allows (less drain
and gate to charge per key change)
MA1P: SL driver: 0.64/1.26} 950 1140 0 0 0.2 0.2 {}
N 920 600 920 800 {lab=VDD}
N 920 1100 920 1400 {lab=VSS}
N 920 830 920 1070 {lab=SL}
N 880 800 880 1100 {lab=sln}
N 920 950 1100 950 {lab=SL}
C {devices/lab_pin.sym} 1600 1000 0 0 {name=l30 lab=kb}
N 1600 1000 2160 1000 {lab=kb}
C {devices/lab_pin.sym} 1600 1100 0 0 {name=l31 lab=mb}
N 1600 1100 2160 1100 {lab=mb}
C {devices/lab_pin.sym} 1600 1200 0 0 {name=l32 lab=PDB}
N 1600 1200 2160 1200 {lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MBPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 800 0 0 {name=MBPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 800 0 0 {name=MBPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1000 0 0 {name=MBNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1100 0 0 {name=MBNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1200 0 0 {name=MBNC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MBNA, MBNB, MBNC, MBPA, MBPB, MBPC:
SLB = not KEY and not KMASK and not PD;
sized as the SL NAND3} 2230 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1000 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2200 1100 0 1 {name=l34 lab=VSS}
N 1720 600 1720 800 {lab=VDD}
N 1880 600 1880 800 {lab=VDD}
N 2040 600 2040 800 {lab=VDD}
N 1680 800 1680 1000 {lab=kb}
N 1840 800 1840 1100 {lab=mb}
N 2000 800 2000 1200 {lab=PDB}
N 1720 830 1720 880 {lab=slbn}
N 1880 830 1880 880 {lab=slbn}
N 2040 830 2040 880 {lab=slbn}
N 1720 880 2580 880 {lab=slbn}
C {devices/lab_wire.sym} 2400 880 0 0 {name=l35 lab=slbn}
N 2200 880 2200 970 {lab=slbn}
N 2200 1030 2200 1070 {lab=B_x1}
C {devices/lab_wire.sym} 2200 1050 0 0 {name=l36 lab=B_x1}
N 2200 1130 2200 1170 {lab=B_x2}
C {devices/lab_wire.sym} 2200 1150 0 0 {name=l37 lab=B_x2}
N 2200 1200 2200 1400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MB1P W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=MB1N W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MB1N, MB1P: SLB driver:
as the SL driver} 2650 1140 0 0 0.2 0.2 {}
N 2620 600 2620 800 {lab=VDD}
N 2620 1100 2620 1400 {lab=VSS}
N 2620 830 2620 1070 {lab=SLB}
N 2580 800 2580 1100 {lab=slbn}
N 2620 950 2800 950 {lab=SLB}
