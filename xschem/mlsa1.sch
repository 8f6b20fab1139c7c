v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mlsa1: first-segment sense of one word (current race, selective precharge)} -600 -400 0 0 0.3 0.3 {}
T {M1 charges ML1 from VBP while CHGB is low; N1 sets the MLSO latch when ML1 crosses its threshold;} -600 -370 0 0 0.3 0.3 {}
T {MLSO stays set when charge sharing pulls ML1 down; MLRST (RUN low) clears ML1 and the latch.} -600 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=CHGB}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=RUN}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=MLRST}
C {devices/iopin.sym} -600 120 0 0 {name=p7 lab=ML1}
C {devices/opin.sym} -600 140 0 0 {name=p8 lab=MLSO}
C {devices/opin.sym} -600 160 0 0 {name=p9 lab=MLSOB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1000 lab=md}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1002 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VDD}
T {M1: 4 units of the bias diode, I1 = 4 x IBIAS = 16 uA; L = 0.5 for matching (design review R2)} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MSW W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1004 lab=ML1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=CHGB}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1006 lab=md}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VDD}
T {charge switch on the drain side: M1 keeps its Vsg, so switching kicks VBP little; 2 um drops < 20 mV} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1008 lab=ML1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=MLRST}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1010 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VSS}
T {ML1 reset: minimum, clears 20 fF in < 0.1 ns} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1012 lab=SB}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=ML1}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1014 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VSS}
T {N1 threshold device: minimum, the same device as the dummy's sensor so both trip alike} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPRE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1016 lab=SB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=RUN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1018 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VDD}
T {SB precharge while reset: 0.84, ~0.1 ns} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MKP W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1020 lab=SB}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=MLSO}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1022 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VDD}
T {high keeper: weak (L = 2, ~5 uA) so N1 sets the latch just above its threshold} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MKN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1024 lab=SB}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=MLSO}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1026 lab=kn}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VSS}
T {low keeper: holds MLSO set when sharing pulls ML1 down} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MKR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1028 lab=kn}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=RUN}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1030 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VSS}
T {opens the low keeper in reset, so MPRE meets no fight (a ratio the cold pfet loses at 1.62 V)} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MO1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1032 lab=MLSO}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=SB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1034 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VSS}
T {MLSO driver: Npass, the NOR of mlsa2 and the keepers (~5 fF)} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MO1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1036 lab=MLSO}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=SB}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1038 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VDD}
T {MLSO driver: Npass, the NOR of mlsa2 and the keepers (~5 fF)} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MO2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1040 lab=MLSOB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=MLSO}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1042 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VSS}
T {MLSOB: tail switch and comparator clamp (~4 fF)} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=MO2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1044 lab=MLSOB}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=MLSO}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1046 lab=VDD}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VDD}
T {MLSOB: tail switch and comparator clamp (~4 fF)} 2790 380 0 0 0.2 0.2 {}
