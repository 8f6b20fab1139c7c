v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tcam_cell: two 6T storage halves A (A, AB) and B (B, BB) on one WL, no read port,} -600 -400 0 0 0.3 0.3 {}
T {and the two NOR compare stacks (fixed sizes). Stored 1 = (A,B) = (1,0), 0 = (0,1), X = (0,0).} -600 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -600 60 0 0 {name=p4 lab=BLA}
C {devices/iopin.sym} -600 80 0 0 {name=p5 lab=BLAB}
C {devices/iopin.sym} -600 100 0 0 {name=p6 lab=BLB}
C {devices/iopin.sym} -600 120 0 0 {name=p7 lab=BLBB}
C {devices/ipin.sym} -600 140 0 0 {name=p8 lab=SL}
C {devices/ipin.sym} -600 160 0 0 {name=p9 lab=SLB}
C {devices/iopin.sym} -600 180 0 0 {name=p10 lab=ML}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1000 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=AB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1002 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VDD}
T {minimum hvt pull-up: the weakest load against the access device at sf_cold (write), least leakage hot} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1004 lab=A}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=AB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1006 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VSS}
T {minimum: no read port, holds a 0 against leakage only} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=MPAB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1008 lab=AB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=A}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1010 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VDD}
T {as MPA (symmetric half)} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MNAB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1012 lab=AB}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=A}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1014 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VSS}
T {as MNA (symmetric half)} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MGA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1016 lab=BLA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=WL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1018 lab=A}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VSS}
T {minimum access: several times the hvt pull-up's current at sf_cold, so a low bitline writes} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MGAB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1020 lab=BLAB}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=WL}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1022 lab=AB}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VSS}
T {as MGA} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 200 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1024 lab=B}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=BB}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1026 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VDD}
T {half B, sized as half A} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1028 lab=B}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=BB}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1030 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VSS}
T {half B, sized as half A} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MPBB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=BB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=B}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1034 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VDD}
T {half B, sized as half A} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNBB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1036 lab=BB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=B}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1038 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VSS}
T {half B, sized as half A} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MGB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1040 lab=BLB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=WL}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1042 lab=B}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VSS}
T {half B access, sized as MGA} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MGBB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1044 lab=BLBB}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=WL}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1046 lab=BB}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VSS}
T {half B access, sized as MGA} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1048 lab=ML}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=SLB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1050 lab=N1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VSS}
T {compare stack 1, searchline side on ML (fixed by the architecture)} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1052 lab=N1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=A}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1054 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VSS}
T {compare stack 1, data side (fixed by the architecture)} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1056 lab=ML}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=SL}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1058 lab=N2}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VSS}
T {compare stack 2, searchline side on ML (fixed by the architecture)} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l1060 lab=N2}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l1061 lab=B}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l1062 lab=VSS}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l1063 lab=VSS}
T {compare stack 2, data side (fixed by the architecture)} 2790 580 0 0 0.2 0.2 {}
