v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tcam_cell: two 6T storage halves A (A, AB) and B (B, BB) on one WL, no read port,} -660 -620 0 0 0.3 0.3 {}
T {and the two NOR compare stacks (fixed sizes). Stored 1 = (A,B) = (1,0), 0 = (0,1), X = (0,0).} -660 -590 0 0 0.3 0.3 {}
T {The storage nodes A and B reach the stacks' data gates by name. NMOS bodies at VSS, PMOS bodies at VDD.} -660 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 200 -280 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 380 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -440 -440 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -380 40 0 1 {name=p4 lab=BLA}
C {devices/iopin.sym} 380 40 0 0 {name=p5 lab=BLAB}
C {devices/iopin.sym} 620 40 0 1 {name=p6 lab=BLB}
C {devices/iopin.sym} 1380 40 0 0 {name=p7 lab=BLBB}
C {devices/ipin.sym} 900 200 0 1 {name=p8 lab=SL}
C {devices/ipin.sym} 100 200 0 0 {name=p9 lab=SLB}
C {devices/iopin.sym} 1000 140 0 0 {name=p10 lab=ML}
T {half A} -20 -520 0 0 0.3 0.3 {}
T {half B} 980 -520 0 0 0.3 0.3 {}
T {compare stacks (NOR: a stack conducts on a mismatch)} 300 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -120 -220 0 1 {name=MPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {minimum hvt pull-up: the weakest load against
the access device at sf_cold (write),
least leakage hot} -280 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -100 0 1 {name=MNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum: no read port,
holds a 0 against leakage only} -250 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 -220 0 0 {name=MPAB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {as MPA (symmetric half)} 60 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=MNAB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MNA (symmetric half)} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -180 3 1 {name=MGA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum access: several times the hvt
pull-up's current at sf_cold, so a low
bitline writes} -400 -200 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 1 0 {name=MGAB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MGA} 400 -200 0 0 0.2 0.2 {}
N -440 -440 -300 -440 {lab=WL}
N -300 -440 300 -440 {lab=WL}
N 300 -440 700 -440 {lab=WL}
N 700 -440 1300 -440 {lab=WL}
N -300 -200 -300 -440 {lab=WL}
N 300 -200 300 -440 {lab=WL}
N -330 -160 -380 -160 {lab=BLA}
N -380 -160 -380 40 {lab=BLA}
N 330 -160 380 -160 {lab=BLAB}
N 380 -160 380 40 {lab=BLAB}
N -270 -160 -200 -160 {lab=A}
N -200 -160 -140 -160 {lab=A}
N -140 -190 -140 -160 {lab=A}
N -140 -160 -140 -130 {lab=A}
N -140 -160 -40 -160 {lab=A}
N -40 -160 100 -220 {lab=A}
N -40 -160 100 -100 {lab=A}
C {devices/lab_wire.sym} -200 -160 0 0 {name=l1 lab=A}
N 270 -160 200 -160 {lab=AB}
N 200 -160 140 -160 {lab=AB}
N 140 -190 140 -160 {lab=AB}
N 140 -160 140 -130 {lab=AB}
N 140 -160 40 -160 {lab=AB}
N 40 -160 -100 -220 {lab=AB}
N 40 -160 -100 -100 {lab=AB}
C {devices/lab_wire.sym} 200 -160 0 0 {name=l2 lab=AB}
N -140 -250 -140 -280 {lab=VDD}
N 140 -250 140 -280 {lab=VDD}
N -140 -280 140 -280 {lab=VDD}
N 140 -280 200 -280 {lab=VDD}
N -140 -70 -140 10 {lab=VSS}
N 140 -70 140 10 {lab=VSS}
N -300 10 -140 10 {lab=VSS}
N -140 10 0 10 {lab=VSS}
N 0 10 140 10 {lab=VSS}
N 140 10 300 10 {lab=VSS}
C {devices/lab_pin.sym} 0 10 0 1 {name=l3 lab=VSS}
N -140 -220 -140 -250 {lab=VDD}
N -140 -100 -140 -70 {lab=VSS}
N 140 -220 140 -250 {lab=VDD}
N 140 -100 140 -70 {lab=VSS}
N -300 -160 -300 10 {lab=VSS}
N 300 -160 300 10 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 -220 0 1 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {half B, sized as half A} 720 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 1 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half B, sized as half A} 750 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 -220 0 0 {name=MPBB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {half B, sized as half A} 1060 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=MNBB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half B, sized as half A} 1060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 3 1 {name=MGB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half B access,
sized as MGA} 600 -260 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 1 0 {name=MGBB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half B access, sized as MGA} 1400 -200 0 0 0.2 0.2 {}
N 700 -200 700 -440 {lab=WL}
N 1300 -200 1300 -440 {lab=WL}
N 670 -160 620 -160 {lab=BLB}
N 620 -160 620 40 {lab=BLB}
N 1330 -160 1380 -160 {lab=BLBB}
N 1380 -160 1380 40 {lab=BLBB}
N 730 -160 800 -160 {lab=B}
N 800 -160 860 -160 {lab=B}
N 860 -190 860 -160 {lab=B}
N 860 -160 860 -130 {lab=B}
N 860 -160 960 -160 {lab=B}
N 960 -160 1100 -220 {lab=B}
N 960 -160 1100 -100 {lab=B}
C {devices/lab_wire.sym} 800 -160 0 0 {name=l10 lab=B}
N 1270 -160 1200 -160 {lab=BB}
N 1200 -160 1140 -160 {lab=BB}
N 1140 -190 1140 -160 {lab=BB}
N 1140 -160 1140 -130 {lab=BB}
N 1140 -160 1040 -160 {lab=BB}
N 1040 -160 900 -220 {lab=BB}
N 1040 -160 900 -100 {lab=BB}
C {devices/lab_wire.sym} 1200 -160 0 0 {name=l11 lab=BB}
N 860 -250 860 -280 {lab=VDD}
N 1140 -250 1140 -280 {lab=VDD}
N 860 -280 1000 -280 {lab=VDD}
N 1000 -280 1140 -280 {lab=VDD}
C {devices/lab_pin.sym} 1000 -280 0 1 {name=l12 lab=VDD}
N 860 -70 860 10 {lab=VSS}
N 1140 -70 1140 10 {lab=VSS}
N 700 10 860 10 {lab=VSS}
N 860 10 1000 10 {lab=VSS}
N 1000 10 1140 10 {lab=VSS}
N 1140 10 1300 10 {lab=VSS}
C {devices/lab_pin.sym} 1000 10 0 1 {name=l13 lab=VSS}
N 860 -220 860 -250 {lab=VDD}
N 860 -100 860 -70 {lab=VSS}
N 1140 -220 1140 -250 {lab=VDD}
N 1140 -100 1140 -70 {lab=VSS}
N 700 -160 700 10 {lab=VSS}
N 1300 -160 1300 10 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {compare stack 1, searchline side on ML
(fixed by the architecture)} 370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {compare stack 1, data side
(fixed by the architecture)} 370 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 1 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {compare stack 2, searchline side on ML
(fixed by the architecture)} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 1 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {compare stack 2, data side
(fixed by the architecture)} 960 280 0 0 0.2 0.2 {}
N 220 170 220 140 {lab=ML}
N 780 170 780 140 {lab=ML}
N 220 140 780 140 {lab=ML}
N 780 140 1000 140 {lab=ML}
N 100 200 180 200 {lab=SLB}
N 820 200 900 200 {lab=SL}
N 220 230 220 270 {lab=N1}
C {devices/lab_wire.sym} 220 250 0 0 {name=l20 lab=N1}
N 780 230 780 270 {lab=N2}
C {devices/lab_wire.sym} 780 250 0 1 {name=l21 lab=N2}
N 180 300 140 300 {lab=A}
C {devices/lab_pin.sym} 140 300 0 0 {name=l22 lab=A}
N 820 300 860 300 {lab=B}
C {devices/lab_pin.sym} 860 300 0 1 {name=l23 lab=B}
N 220 330 220 380 {lab=VSS}
N 780 330 780 380 {lab=VSS}
N 100 380 220 380 {lab=VSS}
N 220 380 340 380 {lab=VSS}
N 340 380 660 380 {lab=VSS}
N 660 380 780 380 {lab=VSS}
N 220 200 340 200 {lab=VSS}
N 340 200 340 380 {lab=VSS}
N 220 300 220 330 {lab=VSS}
N 780 200 660 200 {lab=VSS}
N 660 200 660 380 {lab=VSS}
N 780 300 780 330 {lab=VSS}
