v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy_sense: the all-X dummy word's first-segment sensor; its trip is STOP, which ends every M1} -600 -400 0 0 0.3 0.3 {}
T {The dummy ML1 carries a linear lead capacitor so that it trips after every matching word (design review R2).} -600 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=CHGB}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=RUN}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=MLRST}
C {devices/iopin.sym} -600 120 0 0 {name=p7 lab=DML1}
C {devices/iopin.sym} -600 140 0 0 {name=p8 lab=DML2}
C {devices/opin.sym} -600 160 0 0 {name=p9 lab=STOP}
C {devices/opin.sym} -600 180 0 0 {name=p10 lab=STOPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1000 lab=md}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1002 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VDD}
T {dummy M1: the same as every word's M1, so the race is fair} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MSW W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1004 lab=DML1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=CHGB}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1006 lab=md}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VDD}
T {charge switch: as in mlsa1} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CLEAD W=2.0 L=2.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l1008 lab=DML1}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l1009 lab=VSS}
T {lead: linear MIM ~8 fF (+40% of C1); a MOS cap would deplete below Vth (design review R2)} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1010 lab=DML1}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1011 lab=MLRST}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1012 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1013 lab=VSS}
T {dummy ML1 reset: as in mlsa1} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1014 lab=SB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1015 lab=DML1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1016 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1017 lab=VSS}
T {dummy N1: the same device as each word's N1} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPRE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1018 lab=SB}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1019 lab=RUN}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1020 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1021 lab=VDD}
T {as in mlsa1} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MKP W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1022 lab=SB}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1023 lab=STOP}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1024 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1025 lab=VDD}
T {as in mlsa1} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MKN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1026 lab=SB}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1027 lab=STOP}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1028 lab=kn}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1029 lab=VSS}
T {as in mlsa1} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MKR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1030 lab=kn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1031 lab=RUN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1033 lab=VSS}
T {as in mlsa1: no fight with MPRE in reset} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MO1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1034 lab=STOP}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1035 lab=SB}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1036 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1037 lab=VSS}
T {STOP driver: dummy Npass, the CHGB gate and STOPB (~8 fF)} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MO1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1038 lab=STOP}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1039 lab=SB}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1040 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1041 lab=VDD}
T {STOP driver: dummy Npass, the CHGB gate and STOPB (~8 fF)} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MO2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1042 lab=STOPB}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1043 lab=STOP}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1044 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1045 lab=VSS}
T {STOPB: the dummy comparator's tail switch} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MO2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1046 lab=STOPB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1047 lab=STOP}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1048 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1049 lab=VDD}
T {STOPB: the dummy comparator's tail switch} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MPASS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1050 lab=DML1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1051 lab=STOP}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1052 lab=DML2}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1053 lab=VSS}
T {dummy Npass: the same as each word's} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MRST2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1054 lab=DML2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1055 lab=MLRST}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1056 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1057 lab=VSS}
T {dummy ML2 reset: as in mlsa2} 1890 580 0 0 0.2 0.2 {}
