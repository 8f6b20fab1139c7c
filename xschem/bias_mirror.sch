v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: IBIAS into one unit PMOS diode makes VBP for every M1 (4 units) and amplifier tail (2 units).} -600 -950 0 0 0.3 0.3 {}
T {PD=1: VBP clamped to VDD, IBIAS cut, no bias current (standby). Release kick (Design review, R7) as a servo, not a one-shot:} -600 -920 0 0 0.3 0.3 {}
T {for a timed window after PD falls the diode's own current is compared with IBIAS on node SRV, which steers a 32-unit boost} -600 -890 0 0 0.3 0.3 {}
T {diode bank (node BST, tied to VBP); VBP slews and lands on the diode's own operating point with ~30x the diode's gm, then} -600 -860 0 0 0.3 0.3 {}
T {the diode takes VBP over. Chosen because a one-shot kick alone left a C_VBP/gm tail of 44 to 48 ns (bias_wake, schematic).} -600 -830 0 0 0.3 0.3 {}
T {Top: the diode MD, its switches, the boost bank and the servo. Bottom: the PD inverter, the window timer and the WIN buffers;} -600 -790 0 0 0.3 0.3 {}
T {PDB, WIN, WINB, WIN2 and WIN2B reach the switch gates by name. NMOS bodies at VSS, PMOS bodies at VDD.} -600 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -650 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 450 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 300 0 1 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -600 360 0 1 {name=p4 lab=VREF}
C {devices/ipin.sym} -600 810 0 0 {name=p5 lab=PD}
C {devices/opin.sym} 1550 -500 0 0 {name=p6 lab=VBP}
N -600 -650 2500 -650 {lab=VDD}
N -600 450 2850 450 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -540 0 1 {name=MD W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MD: the unit reference: M1 (W=4 nf=4) and tails (W=2 nf=2) mirror it by ratio} 140 -620 0 0 0.2 0.2 {}
N 20 -650 20 -540 {lab=VDD}
N 20 -510 20 170 {lab=DD}
C {devices/lab_wire.sym} 20 -250 0 1 {name=l1 lab=DD}
N 60 -540 120 -540 {lab=DG}
N 120 -540 120 -330 {lab=DG}
C {devices/lab_wire.sym} 120 -500 0 0 {name=l2 lab=DG}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MS: IBIAS series switch, cut under PD; gate at VDD
passes 4 uA with the pin at 0.27 V (sf_cold)} 90 225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=PDB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
N 20 230 20 300 {lab=IBIAS}
N -600 300 20 300 {lab=IBIAS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 390 0 0 {name=CR W=27 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CR: VREF decoupling ~1.5 pF against tail
switching kicks (Design review, R5)} -170 375 0 0 0.2 0.2 {}
N -600 360 -300 360 {lab=VREF}
N -300 420 -300 450 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=MDGV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 2 0 {name=MDGVP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l5 lab=WINB}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l7 lab=WIN}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l8 lab=VDD}
T {MDGV: diode gate on VBP outside the window, minimum TG (small handover charge)
MDGVP: diode gate on VBP outside the window, minimum TG} 480 -445 0 0 0.2 0.2 {}
N 120 -450 380 -450 {lab=DG}
N 220 -390 380 -390 {lab=VBP}
N 380 -390 1000 -390 {lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MDGB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 2 0 {name=MDGBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l9 lab=WIN}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l11 lab=WINB}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l12 lab=VDD}
T {MDGB: diode gate senses BST in the window (VBP's RC link stays outside the loop), minimum TG
MDGBP: diode gate senses BST in the window, minimum TG} 480 -325 0 0 0.2 0.2 {}
N 120 -330 380 -330 {lab=DG}
N 220 -270 380 -270 {lab=BST}
N 380 -270 1800 -270 {lab=BST}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MDDV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 2 0 {name=MDDVP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l13 lab=WINB}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l15 lab=WIN}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l16 lab=VDD}
T {MDDV: diode drain on VBP outside the window (diode connection), minimum TG
MDDVP: diode drain on VBP outside the window, minimum TG} 480 -205 0 0 0.2 0.2 {}
N 20 -210 380 -210 {lab=DD}
N 220 -150 380 -150 {lab=VBP}
N 380 -150 1000 -150 {lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MDDS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 2 0 {name=MDDSP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l17 lab=WIN}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l19 lab=WINB}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l20 lab=VDD}
T {MDDS: diode drain to the servo node in the window, minimum TG
MDDSP: diode drain to the servo node in the window, minimum TG} 480 -85 0 0 0.2 0.2 {}
N 20 -90 380 -90 {lab=DD}
N 220 -30 380 -30 {lab=SRV}
N 380 -30 2950 -30 {lab=SRV}
C {devices/lab_wire.sym} 1200 -30 0 0 {name=l21 lab=SRV}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -560 0 1 {name=MCL W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MCL: clamps VBP (~0.45 pF) to VDD under PD within a few ns} 1100 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 -560 0 1 {name=l22 lab=PDB}
N 1000 -650 1000 -560 {lab=VDD}
N 1000 -530 1000 -150 {lab=VBP}
N 1000 -500 1550 -500 {lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -420 0 0 {name=MLK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -420 2 0 {name=MLKP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l23 lab=WIN}
C {devices/lab_pin.sym} 1160 -420 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1360 -420 0 1 {name=l25 lab=WINB}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l26 lab=VDD}
T {MLK: BST-VBP link in the window, minimum TG:
handover step < 1.5% of I1 (W=1 gave 1.9%)
MLKP: BST-VBP link in the window, minimum TG} 1420 -405 0 0 0.2 0.2 {}
N 1000 -390 1320 -390 {lab=VBP}
N 1160 -450 1320 -450 {lab=BST}
N 1320 -450 1800 -450 {lab=BST}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -540 0 0 {name=MB W=32 L=0.5 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
T {MB: boost bank, 32 unit diodes:
BST settles with 32x the unit gm} 1820 -620 0 0 0.2 0.2 {}
N 1800 -650 1800 -540 {lab=VDD}
N 1760 -540 1760 -490 {lab=BST}
N 1760 -490 1800 -490 {lab=BST}
N 1800 -510 1800 120 {lab=BST}
C {devices/lab_wire.sym} 1800 -150 0 1 {name=l27 lab=BST}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -540 0 1 {name=MBC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MBC: holds BST at VDD outside the window
(bank off, no floating node)} 1860 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -540 0 1 {name=l28 lab=WIN2}
N 1960 -650 1960 -540 {lab=VDD}
N 1960 -510 1960 -470 {lab=BST}
N 1800 -470 1960 -470 {lab=BST}
C {sky130_fd_pr/nfet_01v8.sym} 1820 150 0 1 {name=MNS W=16 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNS: sink mirror output x8:
128 uA = 32 units at balance} 1830 200 0 0 0.2 0.2 {}
N 1800 150 1800 450 {lab=VSS}
N 1840 150 2160 150 {lab=NS}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -540 0 1 {name=MSV W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {MSV: servo PMOS, an M1 copy: at balance
4 units of current, its gate at SRV ~ VBP} 2210 -440 0 0 0.2 0.2 {}
N 2200 -650 2200 -540 {lab=VDD}
N 2200 -510 2200 120 {lab=NS}
C {devices/lab_wire.sym} 2200 -250 0 1 {name=l29 lab=NS}
N 2240 -540 2240 -470 {lab=SVG}
N 2240 -470 2500 -470 {lab=SVG}
C {sky130_fd_pr/nfet_01v8.sym} 2180 150 0 0 {name=MNM W=2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNM: sink mirror input,
2 fingers at 16 uA} 2030 250 0 0 0.2 0.2 {}
N 2160 150 2160 100 {lab=NS}
N 2160 100 2200 100 {lab=NS}
N 2200 150 2200 450 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2380 150 0 1 {name=MNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNC: sink mirror off outside
the window, minimum} 2400 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 150 0 1 {name=l30 lab=WIN2B}
N 2360 120 2360 60 {lab=NS}
N 2200 60 2360 60 {lab=NS}
N 2360 150 2360 450 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -540 0 1 {name=MSVO W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MSVO: servo PMOS off outside the window, minimum} 2600 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 -540 0 1 {name=l31 lab=WIN2}
N 2500 -650 2500 -540 {lab=VDD}
N 2500 -510 2500 -170 {lab=SVG}
C {devices/lab_wire.sym} 2500 -350 0 1 {name=l32 lab=SVG}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -200 0 0 {name=MSVG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -200 2 0 {name=MSVGP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l33 lab=WIN2}
C {devices/lab_pin.sym} 2660 -200 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2860 -200 0 1 {name=l35 lab=WIN2B}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l36 lab=VDD}
T {MSVG: servo PMOS gate follows SRV in the window, minimum TG
MSVGP: servo PMOS gate follows SRV in the window, minimum TG} 2620 -310 0 0 0.2 0.2 {}
N 2660 -230 2820 -230 {lab=SRV}
N 2820 -230 2950 -230 {lab=SRV}
N 2950 -230 2950 -30 {lab=SRV}
N 2500 -170 2820 -170 {lab=SVG}
C {sky130_fd_pr/nfet_01v8.sym} 2680 150 0 0 {name=MSC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MSC: servo node held at VSS outside the window:
the window starts from a full kick} 2480 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2660 150 0 0 {name=l37 lab=WIN2B}
N 2700 -30 2700 120 {lab=SRV}
N 2700 150 2700 450 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 150 0 0 {name=CSV W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CSV: servo integrator ~35 fF: loop unity gain
gm/C ~0.6 Grad/s, below the BST-VBP pole} 2960 140 0 0 0.2 0.2 {}
N 2850 -30 2850 120 {lab=SRV}
N 2850 180 2850 450 {lab=VSS}
N -600 620 3100 620 {lab=VDD}
C {devices/lab_pin.sym} -600 620 0 0 {name=l38 lab=VDD}
N -600 1000 3100 1000 {lab=VSS}
C {devices/lab_pin.sym} -600 1000 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 720 0 0 {name=MIP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MIP: PD inverter, minimum; hvt
pull-up keeps standby leakage low} 30 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MIN: PD inverter, minimum} 30 932 0 0 0.2 0.2 {}
N 20 620 20 720 {lab=VDD}
N 20 900 20 1000 {lab=VSS}
N 20 750 20 870 {lab=PDB}
N -20 720 -20 900 {lab=PD}
N -600 810 -20 810 {lab=PD}
N 20 810 140 810 {lab=PDB}
C {devices/lab_pin.sym} 140 810 0 1 {name=l40 lab=PDB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 720 0 0 {name=MT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MT1P: timer input inverter, minimum} 350 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=MT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MT1N: timer input inverter, minimum} 350 932 0 0 0.2 0.2 {}
N 340 620 340 720 {lab=VDD}
N 340 900 340 1000 {lab=VSS}
N 340 750 340 870 {lab=TM1}
N 300 720 300 900 {lab=PD}
C {devices/lab_pin.sym} 300 720 0 0 {name=l41 lab=PD}
N 340 810 620 810 {lab=TM1}
C {devices/lab_wire.sym} 480 810 0 0 {name=l42 lab=TM1}
C {sky130_fd_pr/pfet_01v8.sym} 640 720 0 0 {name=MT2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MT2P: resets the timer node
within ~1 ns when PD rises} 670 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=MT2N W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MT2N: slow pull-down sets the window:
19 to 34 ns over the corners,
servo settles in <= 17} 670 932 0 0 0.2 0.2 {}
N 660 620 660 720 {lab=VDD}
N 660 900 660 1000 {lab=VSS}
N 660 750 660 870 {lab=TM2}
N 620 720 620 900 {lab=TM1}
N 660 810 940 810 {lab=TM2}
C {devices/lab_wire.sym} 760 810 0 0 {name=l43 lab=TM2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 900 0 0 {name=CTM W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CTM: timer capacitor
~135 fF (linear),
with MT2N} 870 840 0 0 0.2 0.2 {}
N 860 810 860 870 {lab=TM2}
N 860 930 860 1000 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 720 0 0 {name=MT3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MT3P: squares the slow timer ramp, minimum} 990 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=MT3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MT3N: squares the slow timer ramp, minimum} 990 932 0 0 0.2 0.2 {}
N 980 620 980 720 {lab=VDD}
N 980 900 980 1000 {lab=VSS}
N 980 750 980 870 {lab=TM3}
N 940 720 940 900 {lab=TM2}
N 980 810 1260 810 {lab=TM3}
C {devices/lab_wire.sym} 1100 810 0 0 {name=l44 lab=TM3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 720 0 0 {name=MT4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MT4P: squares the slow timer ramp, minimum} 1310 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=MT4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MT4N: squares the slow timer ramp, minimum} 1310 932 0 0 0.2 0.2 {}
N 1300 620 1300 720 {lab=VDD}
N 1300 900 1300 1000 {lab=VSS}
N 1300 750 1300 870 {lab=TM4}
N 1260 720 1260 900 {lab=TM3}
N 1300 810 1580 810 {lab=TM4}
C {devices/lab_wire.sym} 1420 810 0 0 {name=l45 lab=TM4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 720 0 0 {name=MT5P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MT5P: window end (TEND high), minimum} 1630 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MT5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MT5N: window end, minimum} 1630 932 0 0 0.2 0.2 {}
N 1620 620 1620 720 {lab=VDD}
N 1620 900 1620 1000 {lab=VSS}
N 1620 750 1620 870 {lab=TEND}
N 1580 720 1580 900 {lab=TM4}
N 1620 810 1900 810 {lab=TEND}
C {devices/lab_wire.sym} 1740 810 0 0 {name=l46 lab=TEND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 680 0 0 {name=MWP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MWP1: NOR: WIN = PD low and timer running;
2x for the series stack} 1950 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 680 0 0 {name=l47 lab=PD}
N 1940 620 1940 680 {lab=VDD}
N 1940 710 1940 730 {lab=NW1}
C {devices/lab_wire.sym} 1940 720 0 0 {name=l48 lab=NW1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 760 0 0 {name=MWP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MWP2: NOR series PMOS, 2x} 1950 785 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 760 0 1 {name=l49 lab=VDD}
N 1900 760 1900 900 {lab=TEND}
N 1940 790 1940 870 {lab=WIN}
C {sky130_fd_pr/nfet_01v8.sym} 1920 900 0 0 {name=MWN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MWN2: NOR, minimum} 1950 932 0 0 0.2 0.2 {}
N 1940 900 1940 1000 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MWN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MWN1: NOR, minimum} 2130 932 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l50 lab=PD}
N 2120 900 2120 1000 {lab=VSS}
N 1940 840 2120 840 {lab=WIN}
N 2120 840 2120 870 {lab=WIN}
N 2120 840 2380 840 {lab=WIN}
C {devices/lab_wire.sym} 2260 840 0 0 {name=l51 lab=WIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 720 0 0 {name=MWBP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MWBP: WIN inverter} 2430 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MWBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MWBN: WIN inverter} 2430 932 0 0 0.2 0.2 {}
N 2420 620 2420 720 {lab=VDD}
N 2420 900 2420 1000 {lab=VSS}
N 2420 750 2420 870 {lab=WINB}
N 2380 720 2380 900 {lab=WIN}
N 2420 810 2620 810 {lab=WINB}
C {devices/lab_wire.sym} 2520 810 0 0 {name=l52 lab=WINB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 720 0 0 {name=MW2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MW2P: WIN delayed: bank and servo
stop after the link has opened} 2670 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 900 0 0 {name=MW2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MW2N: WIN delayed} 2670 932 0 0 0.2 0.2 {}
N 2660 620 2660 720 {lab=VDD}
N 2660 900 2660 1000 {lab=VSS}
N 2660 750 2660 870 {lab=WIN2}
N 2620 720 2620 900 {lab=WINB}
N 2660 810 2900 810 {lab=WIN2}
C {devices/lab_wire.sym} 2780 810 0 0 {name=l53 lab=WIN2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2920 720 0 0 {name=MW3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MW3P: WIN delayed, inverted} 2950 752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 900 0 0 {name=MW3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MW3N: WIN delayed, inverted} 2950 932 0 0 0.2 0.2 {}
N 2940 620 2940 720 {lab=VDD}
N 2940 900 2940 1000 {lab=VSS}
N 2940 750 2940 870 {lab=WIN2B}
N 2900 720 2900 900 {lab=WIN2}
N 2940 810 3100 810 {lab=WIN2B}
C {devices/lab_pin.sym} 3100 810 0 1 {name=l54 lab=WIN2B}
