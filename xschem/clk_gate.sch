v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_gate: gates CLK under PD and makes the core's clocks: CLKS only in search cycles without a} -300 -760 0 0 0.3 0.3 {}
T {write (a write wins), WCLK only in write cycles; WDG and KG open the data and key latches in the low} -300 -730 0 0 0.3 0.3 {}
T {phase only when a write or a search is asked.} -300 -700 0 0 0.3 0.3 {}
T {Top row: PDB, CLKB, CLKC, CLKS and WCLK. Bottom row: the latch gates WDG, KG and KGB. Port nets that fan out (CLK, PDB, CLKC,} -300 -660 0 0 0.3 0.3 {}
T {WCLK) and the NOR inputs wen and srb reach their second gates by name. NMOS bodies at VSS, PMOS bodies at VDD.} -300 -630 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 330 0 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -50 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} 330 1300 0 0 {name=p5 lab=WE}
C {devices/ipin.sym} 2130 1300 0 0 {name=p6 lab=SEARCH}
C {devices/ipin.sym} 2700 100 0 0 {name=p7 lab=WEL}
C {devices/ipin.sym} 1340 200 0 0 {name=p8 lab=WELB}
C {devices/ipin.sym} 1340 100 0 0 {name=p9 lab=SRL}
C {devices/opin.sym} 250 200 0 0 {name=p10 lab=PDB}
C {devices/opin.sym} 900 -350 0 0 {name=p11 lab=CLKB}
C {devices/opin.sym} 1300 -350 0 0 {name=p12 lab=CLKC}
C {devices/opin.sym} 2500 -50 0 0 {name=p13 lab=CLKS}
C {devices/opin.sym} 3700 -50 0 0 {name=p14 lab=WCLK}
C {devices/opin.sym} 1900 1250 0 0 {name=p15 lab=WDG}
C {devices/opin.sym} 3400 1550 0 0 {name=p16 lab=KG}
C {devices/opin.sym} 3900 1250 0 0 {name=p17 lab=KGB}
N -300 -500 3520 -500 {lab=VDD}
N -300 400 3520 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP0P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MP0N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MP0N, MP0P: PDB: 17 NAND3
gates (~20 fF)} 30 140 0 0 0.2 0.2 {}
N 20 -500 20 -200 {lab=VDD}
N 20 100 20 400 {lab=VSS}
N 20 -170 20 70 {lab=PDB}
N -20 -200 -20 100 {lab=PD}
N -300 -50 -20 -50 {lab=PD}
N 20 -50 250 -50 {lab=PDB}
N 250 -50 250 200 {lab=PDB}
N 250 100 700 100 {lab=PDB}
N 330 0 700 0 {lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MKPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=MKPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MKNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MKNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MKNA, MKNB, MKPA, MKPB: CLK gated
by PD (design review R8)} 770 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 0 0 1 {name=l1 lab=VSS}
N 420 -500 420 -200 {lab=VDD}
N 580 -500 580 -200 {lab=VDD}
N 380 -200 380 0 {lab=CLK}
N 540 -200 540 100 {lab=PDB}
N 420 -170 420 -120 {lab=CLKB}
N 580 -170 580 -120 {lab=CLKB}
N 420 -120 1080 -120 {lab=CLKB}
N 740 -120 740 -30 {lab=CLKB}
N 740 30 740 70 {lab=K_x}
C {devices/lab_wire.sym} 740 50 0 0 {name=l2 lab=K_x}
N 740 100 740 400 {lab=VSS}
N 900 -350 900 -120 {lab=CLKB}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MK1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MK1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MK1N, MK1P: CLKC: VALID
latch, two gates} 1130 135 0 0 0.2 0.2 {}
N 1120 -500 1120 -200 {lab=VDD}
N 1120 100 1120 400 {lab=VSS}
N 1120 -170 1120 70 {lab=CLKC}
N 1080 -200 1080 100 {lab=CLKB}
N 1120 -50 1300 -50 {lab=CLKC}
N 1300 -350 1300 0 {lab=CLKC}
N 1300 0 1860 0 {lab=CLKC}
N 1340 100 1860 100 {lab=SRL}
N 1340 200 1860 200 {lab=WELB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MSPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -200 0 0 {name=MSPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -200 0 0 {name=MSPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MSNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=MSNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=MSNC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MSNA, MSNB, MSNC, MSPA, MSPB, MSPC:
search clock: a search asked and
no write in the same cycle} 1930 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l4 lab=VSS}
N 1420 -500 1420 -200 {lab=VDD}
N 1580 -500 1580 -200 {lab=VDD}
N 1740 -500 1740 -200 {lab=VDD}
N 1380 -200 1380 0 {lab=CLKC}
N 1540 -200 1540 100 {lab=SRL}
N 1700 -200 1700 200 {lab=WELB}
N 1420 -170 1420 -120 {lab=clksn}
N 1580 -170 1580 -120 {lab=clksn}
N 1740 -170 1740 -120 {lab=clksn}
N 1420 -120 2280 -120 {lab=clksn}
C {devices/lab_wire.sym} 2100 -120 0 0 {name=l5 lab=clksn}
N 1900 -120 1900 -30 {lab=clksn}
N 1900 30 1900 70 {lab=S_x1}
C {devices/lab_wire.sym} 1900 50 0 0 {name=l6 lab=S_x1}
N 1900 130 1900 170 {lab=S_x2}
C {devices/lab_wire.sym} 1900 150 0 0 {name=l7 lab=S_x2}
N 1900 200 1900 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MS1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MS1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MS1N, MS1P: CLKS driver: the replica
and strobe_gen (~10 fF) and wire} 2330 135 0 0 0.2 0.2 {}
N 2320 -500 2320 -200 {lab=VDD}
N 2320 100 2320 400 {lab=VSS}
N 2320 -170 2320 70 {lab=CLKS}
N 2280 -200 2280 100 {lab=clksn}
N 2320 -50 2500 -50 {lab=CLKS}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l8 lab=CLKC}
N 2700 0 3100 0 {lab=CLKC}
N 2700 100 3100 100 {lab=WEL}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MWPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -200 0 0 {name=MWPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=MWNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 100 0 0 {name=MWNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MWNA, MWNB, MWPA, MWPB:
write clock} 3170 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l9 lab=VSS}
N 2820 -500 2820 -200 {lab=VDD}
N 2980 -500 2980 -200 {lab=VDD}
N 2780 -200 2780 0 {lab=CLKC}
N 2940 -200 2940 100 {lab=WEL}
N 2820 -170 2820 -120 {lab=wclkn}
N 2980 -170 2980 -120 {lab=wclkn}
N 2820 -120 3480 -120 {lab=wclkn}
C {devices/lab_wire.sym} 3300 -120 0 0 {name=l10 lab=wclkn}
N 3140 -120 3140 -30 {lab=wclkn}
N 3140 30 3140 70 {lab=W_x}
C {devices/lab_wire.sym} 3140 50 0 0 {name=l11 lab=W_x}
N 3140 100 3140 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=MW1P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=MW1N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MW1N, MW1P: WCLK driver: 16 wordline
and 16 bitline drivers (~60 fF)} 3530 135 0 0 0.2 0.2 {}
N 3520 -500 3520 -200 {lab=VDD}
N 3520 100 3520 400 {lab=VSS}
N 3520 -170 3520 70 {lab=WCLK}
N 3480 -200 3480 100 {lab=wclkn}
N 3520 -50 3700 -50 {lab=WCLK}
N -300 800 3620 800 {lab=VDD}
C {devices/lab_pin.sym} -300 800 0 0 {name=l12 lab=VDD}
N -300 1700 3620 1700 {lab=VSS}
C {devices/lab_pin.sym} -300 1700 0 0 {name=l13 lab=VSS}
N 330 1300 700 1300 {lab=WE}
C {devices/lab_pin.sym} 330 1400 0 0 {name=l14 lab=PDB}
N 330 1400 700 1400 {lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MGPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 1100 0 0 {name=MGPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MGNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MGNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MGNA: write asked and not PD: static
through the low phase, minimum
MGNB, MGPA, MGPB: write asked and
not PD: minimum} 770 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l15 lab=VSS}
N 420 800 420 1100 {lab=VDD}
N 580 800 580 1100 {lab=VDD}
N 380 1100 380 1300 {lab=WE}
N 540 1100 540 1400 {lab=PDB}
N 420 1130 420 1180 {lab=wen}
N 580 1130 580 1180 {lab=wen}
N 420 1180 1000 1180 {lab=wen}
C {devices/lab_wire.sym} 900 1180 0 0 {name=l16 lab=wen}
N 740 1180 740 1270 {lab=wen}
N 740 1330 740 1370 {lab=G_x1}
C {devices/lab_wire.sym} 740 1350 0 0 {name=l17 lab=G_x1}
N 740 1400 740 1700 {lab=VSS}
N 1000 1180 1000 900 {lab=wen}
N 1000 900 1280 900 {lab=wen}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MG1P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MG2P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=MG3P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MG1N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MG2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=MG3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MG1N: WDG = NOR3(CLK, WCLK, no write): CLK closes 32 data latches
(~90 fF) one gate from the pin (design review F1)
MG2N: WDG held low until WCLK has fallen: no latch opens
while a wordline is high (F1)
MG3N: WDG low when no write is asked
MG1P: NOR3 series pull-up, 3x: opens the latches in the low
phase, not timing-critical
MG2P, MG3P: NOR3 series pull-up, 3x} 1450 880 0 0 0.2 0.2 {}
N 1320 800 1320 900 {lab=VDD}
N 1320 930 1320 970 {lab=G_p1}
C {devices/lab_wire.sym} 1320 950 0 0 {name=l18 lab=G_p1}
N 1320 1030 1320 1070 {lab=G_p2}
C {devices/lab_wire.sym} 1320 1050 0 0 {name=l19 lab=G_p2}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l22 lab=WCLK}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l23 lab=CLK}
N 1320 1130 1320 1370 {lab=WDG}
N 1320 1250 1900 1250 {lab=WDG}
N 1520 1250 1520 1370 {lab=WDG}
N 1720 1250 1720 1370 {lab=WDG}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l24 lab=CLK}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l25 lab=WCLK}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l26 lab=wen}
N 1320 1400 1320 1700 {lab=VSS}
N 1520 1400 1520 1700 {lab=VSS}
N 1720 1400 1720 1700 {lab=VSS}
N 2130 1300 2500 1300 {lab=SEARCH}
C {devices/lab_pin.sym} 2130 1400 0 0 {name=l27 lab=PDB}
N 2130 1400 2500 1400 {lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1100 0 0 {name=MQPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1100 0 0 {name=MQPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1300 0 0 {name=MQNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1400 0 0 {name=MQNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MQNA, MQNB, MQPA, MQPB: search
asked and not PD: static through
the low phase} 2570 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 1300 0 1 {name=l28 lab=VSS}
N 2220 800 2220 1100 {lab=VDD}
N 2380 800 2380 1100 {lab=VDD}
N 2180 1100 2180 1300 {lab=SEARCH}
N 2340 1100 2340 1400 {lab=PDB}
N 2220 1130 2220 1180 {lab=srb}
N 2380 1130 2380 1180 {lab=srb}
N 2220 1180 2700 1180 {lab=srb}
C {devices/lab_wire.sym} 2620 1180 0 0 {name=l29 lab=srb}
N 2540 1180 2540 1270 {lab=srb}
N 2540 1330 2540 1370 {lab=Q_x}
C {devices/lab_wire.sym} 2540 1350 0 0 {name=l30 lab=Q_x}
N 2540 1400 2540 1700 {lab=VSS}
N 2700 1180 2700 1100 {lab=srb}
N 2700 1100 2880 1100 {lab=srb}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1000 0 0 {name=MGKPA W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1100 0 0 {name=MGKPB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1400 0 0 {name=MGKNA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1400 0 0 {name=MGKNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MGKNA: KG pull-down on CLK: 1.5 um closes 32 latches (~90 fF)
in ~0.1 ns (hold < 0.2 ns, design review R3)
MGKNB: KG pull-down when no search is asked: not timing-critical
MGKPA: KG pull-up, CLK leg: opens the latches in the low phase;
1.5 um (~0.6 ns) is ample and puts half the drain on KG
MGKPB: KG pull-up, search leg} 3060 860 0 0 0.2 0.2 {}
N 2920 800 2920 1000 {lab=VDD}
N 2920 1030 2920 1070 {lab=kgx}
C {devices/lab_wire.sym} 2920 1050 0 0 {name=l31 lab=kgx}
C {devices/lab_pin.sym} 2920 1100 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 2880 1000 0 0 {name=l33 lab=CLK}
N 2920 1130 2920 1370 {lab=KG}
N 2920 1250 3580 1250 {lab=KG}
N 3120 1250 3120 1370 {lab=KG}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 3080 1400 0 0 {name=l35 lab=srb}
N 2920 1400 2920 1700 {lab=VSS}
N 3120 1400 3120 1700 {lab=VSS}
N 3400 1250 3400 1550 {lab=KG}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1100 0 0 {name=MKBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1400 0 0 {name=MKBN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MKBN: KGB = NOT KG for all 32 key and mask latches (PMOS input and NMOS feedback gates,
~27 um and wire, ~50 fF): one driver in place of 16 local inverters; 0.5 um: KGB falls
only as the latches open, in the low phase (less drain on KGB and gate on KG)
MKBP: KGB driver, PMOS: rises ~60 ps after KG falls, so the latches' PMOS side closes
close behind the NMOS side (hold, design review R3)} 3650 1440 0 0 0.2 0.2 {}
N 3620 800 3620 1100 {lab=VDD}
N 3620 1400 3620 1700 {lab=VSS}
N 3620 1130 3620 1370 {lab=KGB}
N 3580 1100 3580 1400 {lab=KG}
N 3620 1250 3900 1250 {lab=KGB}
