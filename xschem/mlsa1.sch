v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mlsa1: first-segment sense of one word (current race, selective precharge)} -260 -620 0 0 0.3 0.3 {}
T {M1 charges ML1 from VBP while CHGB is low; N1 sets the MLSO latch when ML1 crosses its threshold;} -260 -590 0 0 0.3 0.3 {}
T {MLSO stays set when charge sharing pulls ML1 down; MLRST (RUN low) clears ML1 and the latch.} -260 -560 0 0 0.3 0.3 {}
T {The latch: MO1 (SB to MLSO) against the keepers MKS+MKL / MKN+MKR (MLSO to SB), drawn crossed. NMOS bodies at VSS, PMOS bodies at VDD.} -260 -530 0 0 0.3 0.3 {}
C {devices/iopin.sym} -250 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -250 140 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -250 -340 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -250 -200 0 0 {name=p4 lab=CHGB}
C {devices/ipin.sym} 380 -320 0 0 {name=p5 lab=RUN}
C {devices/ipin.sym} -250 60 0 0 {name=p6 lab=MLRST}
C {devices/iopin.sym} -250 -80 0 1 {name=p7 lab=ML1}
C {devices/opin.sym} 1530 -60 0 0 {name=p8 lab=MLSO}
C {devices/opin.sym} 1800 -240 0 0 {name=p9 lab=MLSOB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M1 W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {M1: 4 units of the bias diode, I1 = 4 x IBIAS = 16 uA;
L = 0.5 for matching (design review R2)} 30 -306 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSW W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {charge switch on the drain side: M1 keeps its Vsg,
so switching kicks VBP little; 1 um drops ~40 mV, half the CHGB load of 2 um} 30 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ML1 reset: minimum, clears 20 fF in < 0.1 ns} 30 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {N1 threshold device: minimum, the same device
as the dummy's sensor so both trip alike} 480 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -320 0 0 {name=MPRE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {SB precharge while reset: 0.42, ~0.2 ns (RUN drives 17 of them)} 480 -286 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 1 {name=MKS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {high keeper's switch: gate MLSO at L = 0.15, ~0.5 fF of
gate on MLSO (one device at L = 2 put ~7 fF there)} 970 -286 0 1 0.2 0.2 {}
T {high keeper's length: always on (gate VSS), L = 1.85 in
series with MKS: as weak as one L = 2 device (~5 uA), so N1
sets the latch just above its threshold} 970 -470 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 1 {name=MKN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {low keeper: holds MLSO set when sharing
pulls ML1 down; L = 0.15 closes the latch quickly} 970 -128 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 1 {name=MKR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {opens the low keeper in reset, so MPRE meets no fight
(a ratio the cold pfet loses at 1.62 V)} 970 70 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -320 0 0 {name=MO1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MLSO driver: Npass, the fire NAND of mlsa2
and the keepers' switches} 1280 -286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -160 0 0 {name=MO1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MLSO driver: Npass, the fire NAND of mlsa2
and the keepers' switches} 1280 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -320 0 0 {name=MO2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MLSOB: the capture clear of mlsa2
(RSB, ~2 fF)} 1630 -286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=MO2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MLSOB: the capture clear of mlsa2
(RSB, ~2 fF)} 1630 -128 0 0 0.2 0.2 {}
N -250 -420 20 -420 {lab=VDD}
N 20 -420 470 -420 {lab=VDD}
N 470 -420 980 -420 {lab=VDD}
N 980 -420 1270 -420 {lab=VDD}
N 1270 -420 1620 -420 {lab=VDD}
N 20 -370 20 -420 {lab=VDD}
N 20 -340 20 -370 {lab=VDD}
N 470 -350 470 -420 {lab=VDD}
N 470 -320 470 -350 {lab=VDD}
N 1270 -350 1270 -420 {lab=VDD}
N 1270 -320 1270 -350 {lab=VDD}
N 1620 -350 1620 -420 {lab=VDD}
N 1620 -320 1620 -350 {lab=VDD}
N -250 140 20 140 {lab=VSS}
N 20 140 470 140 {lab=VSS}
N 470 140 980 140 {lab=VSS}
N 980 140 1270 140 {lab=VSS}
N 1270 140 1620 140 {lab=VSS}
N 20 90 20 140 {lab=VSS}
N 20 60 20 90 {lab=VSS}
N 470 30 470 140 {lab=VSS}
N 470 0 470 30 {lab=VSS}
N 980 30 980 140 {lab=VSS}
N 980 0 980 30 {lab=VSS}
N 1270 -130 1270 140 {lab=VSS}
N 1270 -160 1270 -130 {lab=VSS}
N 1620 -130 1620 140 {lab=VSS}
N 1620 -160 1620 -130 {lab=VSS}
N -250 -340 -20 -340 {lab=VBP}
N -250 -200 -20 -200 {lab=CHGB}
N -250 60 -20 60 {lab=MLRST}
N 20 -310 20 -270 {lab=md}
N 20 -270 20 -230 {lab=md}
C {devices/lab_wire.sym} 20 -270 0 0 {name=l1 lab=md}
N 20 -200 140 -200 {lab=VDD}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l2 lab=VDD}
N 20 -170 20 -80 {lab=ML1}
N 20 -80 20 0 {lab=ML1}
N 20 0 20 30 {lab=ML1}
N -250 -80 20 -80 {lab=ML1}
N 20 0 430 0 {lab=ML1}
N 380 -320 430 -320 {lab=RUN}
N 470 -290 470 -250 {lab=SB}
N 470 -250 470 -30 {lab=SB}
N 470 -250 980 -250 {lab=SB}
C {devices/lab_wire.sym} 700 -250 0 0 {name=l3 lab=SB}
N 980 -290 980 -250 {lab=SB}
N 980 -250 980 -230 {lab=SB}
N 980 -230 980 -190 {lab=SB}
N 980 -230 1060 -230 {lab=SB}
N 1060 -230 1230 -320 {lab=SB}
N 1060 -230 1230 -160 {lab=SB}
N 980 -130 980 -80 {lab=kn}
N 980 -80 980 -30 {lab=kn}
C {devices/lab_wire.sym} 980 -80 0 1 {name=l4 lab=kn}
N 980 -160 860 -160 {lab=VSS}
C {devices/lab_pin.sym} 860 -160 0 0 {name=l5 lab=VSS}
N 1020 0 1060 0 {lab=RUN}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l6 lab=RUN}
N 1270 -290 1270 -250 {lab=MLSO}
N 1270 -250 1270 -230 {lab=MLSO}
N 1270 -230 1270 -190 {lab=MLSO}
N 1270 -230 1190 -230 {lab=MLSO}
N 1190 -230 1020 -320 {lab=MLSO}
N 1190 -230 1020 -160 {lab=MLSO}
N 1270 -250 1530 -250 {lab=MLSO}
N 1530 -250 1580 -250 {lab=MLSO}
N 1530 -250 1530 -60 {lab=MLSO}
N 1580 -320 1580 -250 {lab=MLSO}
N 1580 -250 1580 -160 {lab=MLSO}
N 1620 -290 1620 -240 {lab=MLSOB}
N 1620 -240 1620 -190 {lab=MLSOB}
N 1620 -240 1800 -240 {lab=MLSOB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -390 0 1 {name=MKL W=0.42 L=1.85 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 980 -390 980 -420 {lab=VDD}
N 980 -360 980 -350 {lab=kp}
C {devices/lab_wire.sym} 980 -355 0 1 {name=l40 lab=kp}
N 1020 -390 1060 -390 {lab=VSS}
C {devices/lab_pin.sym} 1060 -390 0 1 {name=l41 lab=VSS}
N 980 -320 940 -320 {lab=VDD}
C {devices/lab_pin.sym} 940 -320 0 0 {name=l42 lab=VDD}
