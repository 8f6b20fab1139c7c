v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_driver: one word's decode slice and wordline driver. WL = WCLK and D0..D3, PD = 1 holds WL low.} -600 -400 0 0 0.3 0.3 {}
T {X = NAND5(WCLK, D0..D3), WCLK at the top of the stack (the D inputs settle in the low phase);} -600 -370 0 0 0.3 0.3 {}
T {WL = NOR2(X, PD): the PD PMOS cuts the pull-up, the PD NMOS clamps WL.} -600 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=WCLK}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=D0}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=D1}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=D2}
C {devices/ipin.sym} -600 120 0 0 {name=p7 lab=D3}
C {devices/ipin.sym} -600 140 0 0 {name=p8 lab=PD}
C {devices/opin.sym} -600 160 0 0 {name=p9 lab=WL}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1000 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=WCLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1002 lab=S1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VSS}
T {NAND5 stack top, the late input; 1.0 um each so the five-high stack pulls X (~5 fF, est.) down like one ~0.2 um device} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1004 lab=S1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=D0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1006 lab=S2}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VSS}
T {NAND5 stack, as MNC} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1008 lab=S2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=D1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1010 lab=S3}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VSS}
T {NAND5 stack, as MNC} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1012 lab=S3}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=D2}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1014 lab=S4}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VSS}
T {NAND5 stack, as MNC} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1016 lab=S4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=D3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1018 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VSS}
T {NAND5 stack, as MNC} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 200 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1020 lab=X}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=WCLK}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1022 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VDD}
T {NAND5 clock pull-up, 2x minimum: X rises (WL falls) quickly at the end of the write phase} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 200 0 0 {name=MP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1024 lab=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=D0}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1026 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VDD}
T {NAND5 address pull-up, minimum (changes only in the low phase)} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 200 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1028 lab=X}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=D1}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1030 lab=VDD}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VDD}
T {as MP0} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1032 lab=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=D2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1034 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VDD}
T {as MP0} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 400 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1036 lab=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=D3}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1038 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VDD}
T {as MP0} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 400 0 0 {name=MPD W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1040 lab=P1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=PD}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1042 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VDD}
T {driver pull-up, PD side: two 2.0 um hvt in series raise ~40 fF of WL (32 access gates + ~15 fF wire, est.) well inside the write phase} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 400 0 0 {name=MPX W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1044 lab=WL}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1046 lab=P1}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VDD}
T {driver pull-up, X side, as MPD} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNX W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1048 lab=WL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1050 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VSS}
T {driver pull-down, 2x minimum: WL falls before the bitlines return high; holds unselected WLs at VSS} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1052 lab=WL}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=PD}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1054 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VSS}
T {PD clamp, minimum: the PD PMOS has already cut the pull-up} 990 580 0 0 0.2 0.2 {}
