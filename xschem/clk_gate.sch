v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_gate: gates CLK under PD and makes the core's clocks: CLKS only in search cycles without a} -600 -400 0 0 0.3 0.3 {}
T {write (a write wins), WCLK only in write cycles; WDG and KG open the data and key latches in the low} -600 -370 0 0 0.3 0.3 {}
T {phase only when a write or a search is asked.} -600 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=WE}
C {devices/ipin.sym} -600 100 0 0 {name=p6 lab=SEARCH}
C {devices/ipin.sym} -600 120 0 0 {name=p7 lab=WEL}
C {devices/ipin.sym} -600 140 0 0 {name=p8 lab=WELB}
C {devices/ipin.sym} -600 160 0 0 {name=p9 lab=SRL}
C {devices/opin.sym} -600 180 0 0 {name=p10 lab=PDB}
C {devices/opin.sym} -600 200 0 0 {name=p11 lab=CLKB}
C {devices/opin.sym} -600 220 0 0 {name=p12 lab=CLKC}
C {devices/opin.sym} -600 240 0 0 {name=p13 lab=CLKS}
C {devices/opin.sym} -600 260 0 0 {name=p14 lab=WCLK}
C {devices/opin.sym} -600 280 0 0 {name=p15 lab=WDG}
C {devices/opin.sym} -600 300 0 0 {name=p16 lab=KG}
C {devices/opin.sym} -600 320 0 0 {name=p17 lab=KGB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MP0N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1000 lab=PDB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=PD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1002 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VSS}
T {PDB: 17 NAND3 gates (~20 fF)} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP0P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1004 lab=PDB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=PD}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1006 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VDD}
T {PDB: 17 NAND3 gates (~20 fF)} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MKNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1008 lab=CLKB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=CLK}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1010 lab=K_x}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VSS}
T {CLK gated by PD (design review R8)} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MKNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1012 lab=K_x}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=PDB}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1014 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VSS}
T {CLK gated by PD (design review R8)} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MKPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1016 lab=CLKB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1017 lab=CLK}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1018 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l1019 lab=VDD}
T {CLK gated by PD (design review R8)} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MKPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l1020 lab=CLKB}
C {devices/lab_pin.sym} 880 200 0 0 {name=l1021 lab=PDB}
C {devices/lab_pin.sym} 920 170 0 1 {name=l1022 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l1023 lab=VDD}
T {CLK gated by PD (design review R8)} 990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MK1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1024 lab=CLKC}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1025 lab=CLKB}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1026 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1027 lab=VSS}
T {CLKC: VALID latch, two gates} 1890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=MK1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l1028 lab=CLKC}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l1029 lab=CLKB}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l1030 lab=VDD}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l1031 lab=VDD}
T {CLKC: VALID latch, two gates} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1032 lab=clksn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1033 lab=CLKC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1034 lab=S_x1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1035 lab=VSS}
T {search clock: a search asked and no write in the same cycle} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MSNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l1036 lab=S_x1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l1037 lab=SRL}
C {devices/lab_pin.sym} 920 430 0 1 {name=l1038 lab=S_x2}
C {devices/lab_pin.sym} 920 400 0 1 {name=l1039 lab=VSS}
T {search clock: a search asked and no write in the same cycle} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MSNC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1040 lab=S_x2}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1041 lab=WELB}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1042 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1043 lab=VSS}
T {search clock: a search asked and no write in the same cycle} 1890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=MSPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l1044 lab=clksn}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l1045 lab=CLKC}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l1046 lab=VDD}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l1047 lab=VDD}
T {search clock: a search asked and no write in the same cycle} 2790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MSPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l1048 lab=clksn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l1049 lab=SRL}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1050 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l1051 lab=VDD}
T {search clock: a search asked and no write in the same cycle} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MSPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l1052 lab=clksn}
C {devices/lab_pin.sym} 880 600 0 0 {name=l1053 lab=WELB}
C {devices/lab_pin.sym} 920 570 0 1 {name=l1054 lab=VDD}
C {devices/lab_pin.sym} 920 600 0 1 {name=l1055 lab=VDD}
T {search clock: a search asked and no write in the same cycle} 990 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MS1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l1056 lab=CLKS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1057 lab=clksn}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l1058 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l1059 lab=VSS}
T {CLKS driver: the replica and strobe_gen (~10 fF) and wire} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=MS1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l1060 lab=CLKS}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l1061 lab=clksn}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l1062 lab=VDD}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l1063 lab=VDD}
T {CLKS driver: the replica and strobe_gen (~10 fF) and wire} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MWNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l1064 lab=wclkn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l1065 lab=CLKC}
C {devices/lab_pin.sym} 20 830 0 1 {name=l1066 lab=W_x}
C {devices/lab_pin.sym} 20 800 0 1 {name=l1067 lab=VSS}
T {write clock} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MWNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l1068 lab=W_x}
C {devices/lab_pin.sym} 880 800 0 0 {name=l1069 lab=WEL}
C {devices/lab_pin.sym} 920 830 0 1 {name=l1070 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l1071 lab=VSS}
T {write clock} 990 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MWPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l1072 lab=wclkn}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l1073 lab=CLKC}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l1074 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l1075 lab=VDD}
T {write clock} 1890 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=MWPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l1076 lab=wclkn}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l1077 lab=WEL}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l1078 lab=VDD}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l1079 lab=VDD}
T {write clock} 2790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MW1N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l1080 lab=WCLK}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l1081 lab=wclkn}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l1082 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l1083 lab=VSS}
T {WCLK driver: 16 wordline and 16 bitline drivers (~60 fF)} 90 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MW1P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l1084 lab=WCLK}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l1085 lab=wclkn}
C {devices/lab_pin.sym} 920 970 0 1 {name=l1086 lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l1087 lab=VDD}
T {WCLK driver: 16 wordline and 16 bitline drivers (~60 fF)} 990 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6000 0 0 {name=MGNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5970 0 1 {name=lMGNAd lab=wen}
C {devices/lab_pin.sym} -20 6000 0 0 {name=lMGNAg lab=WE}
C {devices/lab_pin.sym} 20 6030 0 1 {name=lMGNAs lab=G_x1}
C {devices/lab_pin.sym} 20 6000 0 1 {name=lMGNAb lab=VSS}
T {write asked and not PD: static through the low phase, minimum} 90 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 6000 0 0 {name=MGNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 5970 0 1 {name=lMGNBd lab=G_x1}
C {devices/lab_pin.sym} 880 6000 0 0 {name=lMGNBg lab=PDB}
C {devices/lab_pin.sym} 920 6030 0 1 {name=lMGNBs lab=VSS}
C {devices/lab_pin.sym} 920 6000 0 1 {name=lMGNBb lab=VSS}
T {write asked and not PD: minimum} 990 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 6000 0 0 {name=MGPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 6030 0 1 {name=lMGPAd lab=wen}
C {devices/lab_pin.sym} 1780 6000 0 0 {name=lMGPAg lab=WE}
C {devices/lab_pin.sym} 1820 5970 0 1 {name=lMGPAs lab=VDD}
C {devices/lab_pin.sym} 1820 6000 0 1 {name=lMGPAb lab=VDD}
T {write asked and not PD: minimum} 1890 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 6000 0 0 {name=MGPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 6030 0 1 {name=lMGPBd lab=wen}
C {devices/lab_pin.sym} 2680 6000 0 0 {name=lMGPBg lab=PDB}
C {devices/lab_pin.sym} 2720 5970 0 1 {name=lMGPBs lab=VDD}
C {devices/lab_pin.sym} 2720 6000 0 1 {name=lMGPBb lab=VDD}
T {write asked and not PD: minimum} 2790 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6200 0 0 {name=MG1N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6170 0 1 {name=lMG1Nd lab=WDG}
C {devices/lab_pin.sym} -20 6200 0 0 {name=lMG1Ng lab=CLK}
C {devices/lab_pin.sym} 20 6230 0 1 {name=lMG1Ns lab=VSS}
C {devices/lab_pin.sym} 20 6200 0 1 {name=lMG1Nb lab=VSS}
T {WDG = NOR3(CLK, WCLK, no write): CLK closes 32 data latches (~90 fF) one gate from the pin (design review F1)} 90 6180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 6200 0 0 {name=MG2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 6170 0 1 {name=lMG2Nd lab=WDG}
C {devices/lab_pin.sym} 880 6200 0 0 {name=lMG2Ng lab=WCLK}
C {devices/lab_pin.sym} 920 6230 0 1 {name=lMG2Ns lab=VSS}
C {devices/lab_pin.sym} 920 6200 0 1 {name=lMG2Nb lab=VSS}
T {WDG held low until WCLK has fallen: no latch opens while a wordline is high (F1)} 990 6180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 6200 0 0 {name=MG3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 6170 0 1 {name=lMG3Nd lab=WDG}
C {devices/lab_pin.sym} 1780 6200 0 0 {name=lMG3Ng lab=wen}
C {devices/lab_pin.sym} 1820 6230 0 1 {name=lMG3Ns lab=VSS}
C {devices/lab_pin.sym} 1820 6200 0 1 {name=lMG3Nb lab=VSS}
T {WDG low when no write is asked} 1890 6180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6400 0 0 {name=MG1P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6430 0 1 {name=lMG1Pd lab=G_p1}
C {devices/lab_pin.sym} -20 6400 0 0 {name=lMG1Pg lab=wen}
C {devices/lab_pin.sym} 20 6370 0 1 {name=lMG1Ps lab=VDD}
C {devices/lab_pin.sym} 20 6400 0 1 {name=lMG1Pb lab=VDD}
T {NOR3 series pull-up, 3x: opens the latches in the low phase, not timing-critical} 90 6380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 6400 0 0 {name=MG2P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 6430 0 1 {name=lMG2Pd lab=G_p2}
C {devices/lab_pin.sym} 880 6400 0 0 {name=lMG2Pg lab=WCLK}
C {devices/lab_pin.sym} 920 6370 0 1 {name=lMG2Ps lab=G_p1}
C {devices/lab_pin.sym} 920 6400 0 1 {name=lMG2Pb lab=VDD}
T {NOR3 series pull-up, 3x} 990 6380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 6400 0 0 {name=MG3P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 6430 0 1 {name=lMG3Pd lab=WDG}
C {devices/lab_pin.sym} 1780 6400 0 0 {name=lMG3Pg lab=CLK}
C {devices/lab_pin.sym} 1820 6370 0 1 {name=lMG3Ps lab=G_p2}
C {devices/lab_pin.sym} 1820 6400 0 1 {name=lMG3Pb lab=VDD}
T {NOR3 series pull-up, 3x} 1890 6380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MQNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l1120 lab=srb}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l1121 lab=SEARCH}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l1122 lab=Q_x}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l1123 lab=VSS}
T {search asked and not PD: static through the low phase} 1890 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=MQNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l1124 lab=Q_x}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l1125 lab=PDB}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l1126 lab=VSS}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l1127 lab=VSS}
T {search asked and not PD: static through the low phase} 2790 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MQPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l1128 lab=srb}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l1129 lab=SEARCH}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l1130 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l1131 lab=VDD}
T {search asked and not PD: static through the low phase} 90 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MQPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l1132 lab=srb}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l1133 lab=PDB}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l1134 lab=VDD}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l1135 lab=VDD}
T {search asked and not PD: static through the low phase} 990 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MGKNA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l1136 lab=KG}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l1137 lab=CLK}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l1138 lab=VSS}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l1139 lab=VSS}
T {KG pull-down on CLK: 1.5 um closes 32 latches (~90 fF) in ~0.1 ns (hold < 0.2 ns, design review R3)} 1890 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1600 0 0 {name=MGKNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l1140 lab=KG}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l1141 lab=srb}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l1142 lab=VSS}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l1143 lab=VSS}
T {KG pull-down when no search is asked: not timing-critical} 2790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MGKPA W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l1144 lab=kgx}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l1145 lab=CLK}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l1146 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l1147 lab=VDD}
T {KG pull-up, CLK leg: opens the latches in the low phase, ~0.3 ns is ample} 90 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MGKPB W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l1148 lab=KG}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l1149 lab=srb}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l1150 lab=kgx}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l1151 lab=VDD}
T {KG pull-up, search leg} 990 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6800 0 0 {name=MKBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6770 0 1 {name=lMKBNd lab=KGB}
C {devices/lab_pin.sym} -20 6800 0 0 {name=lMKBNg lab=KG}
C {devices/lab_pin.sym} 20 6830 0 1 {name=lMKBNs lab=VSS}
C {devices/lab_pin.sym} 20 6800 0 1 {name=lMKBNb lab=VSS}
T {KGB = NOT KG for all 32 key and mask latches (PMOS input and NMOS feedback gates, ~27 um and wire, ~50 fF): one driver in place of 16 local inverters} 90 6780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 6800 0 0 {name=MKBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 6830 0 1 {name=lMKBPd lab=KGB}
C {devices/lab_pin.sym} 880 6800 0 0 {name=lMKBPg lab=KG}
C {devices/lab_pin.sym} 920 6770 0 1 {name=lMKBPs lab=VDD}
C {devices/lab_pin.sym} 920 6800 0 1 {name=lMKBPb lab=VDD}
T {KGB driver, PMOS: rises ~60 ps after KG falls, so the latches' PMOS side closes close behind the NMOS side (hold, design review R3)} 990 6780 0 0 0.2 0.2 {}
