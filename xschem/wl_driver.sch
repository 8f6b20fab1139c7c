v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_driver: one word's decode slice and wordline driver. WL = WCLK and D0..D3, PD = 1 holds WL low.} -300 -500 0 0 0.3 0.3 {}
T {X = NAND5(WCLK, D0..D3), WCLK at the top of the stack (the D inputs settle in the low phase);} -300 -470 0 0 0.3 0.3 {}
T {WL = NOR2(X, PD): the PD PMOS cuts the pull-up, the PD NMOS clamps WL.} -300 -440 0 0 0.3 0.3 {}
T {NMOS bodies at VSS, PMOS bodies at VDD.} -300 -410 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 540 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=WCLK}
C {devices/ipin.sym} -300 140 0 0 {name=p4 lab=D0}
C {devices/ipin.sym} -300 240 0 0 {name=p5 lab=D1}
C {devices/ipin.sym} -300 340 0 0 {name=p6 lab=D2}
C {devices/ipin.sym} -300 440 0 0 {name=p7 lab=D3}
C {devices/ipin.sym} 2000 -220 0 0 {name=p8 lab=PD}
C {devices/opin.sym} 2700 100 0 0 {name=p9 lab=WL}
N -300 -300 2220 -300 {lab=VDD}
N -300 540 2420 540 {lab=VSS}
N -300 40 1330 40 {lab=WCLK}
N -300 140 1330 140 {lab=D0}
N -300 240 1330 240 {lab=D1}
N -300 340 1330 340 {lab=D2}
N -300 440 1330 440 {lab=D3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -200 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MPC: NAND5 clock pull-up, 2x minimum:
X rises (WL falls) quickly at the
end of the write phase} 130 -160 0 0 0.2 0.2 {}
N 120 -300 120 -200 {lab=VDD}
N 120 -170 120 -60 {lab=X}
N 80 -200 80 40 {lab=WCLK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 350 -200 0 0 {name=MP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MP0: NAND5 address pull-up, minimum
(changes only in the low phase)} 380 -160 0 0 0.2 0.2 {}
N 370 -300 370 -200 {lab=VDD}
N 370 -170 370 -60 {lab=X}
N 330 -200 330 140 {lab=D0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -200 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MP1: as MP0} 630 -160 0 0 0.2 0.2 {}
N 620 -300 620 -200 {lab=VDD}
N 620 -170 620 -60 {lab=X}
N 580 -200 580 240 {lab=D1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 -200 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MP2: as MP0} 880 -160 0 0 0.2 0.2 {}
N 870 -300 870 -200 {lab=VDD}
N 870 -170 870 -60 {lab=X}
N 830 -200 830 340 {lab=D2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -200 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MP3: as MP0} 1130 -160 0 0 0.2 0.2 {}
N 1120 -300 1120 -200 {lab=VDD}
N 1120 -170 1120 -60 {lab=X}
N 1080 -200 1080 440 {lab=D3}
N 120 -60 2180 -60 {lab=X}
C {devices/lab_wire.sym} 1700 -60 0 0 {name=l1 lab=X}
N 1370 -60 1370 10 {lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 40 0 0 {name=MNC W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNC: NAND5 stack top, the late input; 1.0 um each so the five-high stack
pulls X (~5 fF, est.) down like one ~0.2 um device} 1490 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 40 0 1 {name=l2 lab=VSS}
N 1370 70 1370 110 {lab=S1}
C {devices/lab_wire.sym} 1370 90 0 0 {name=l3 lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1350 140 0 0 {name=MN0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN0: NAND5 stack, as MNC} 1490 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 140 0 1 {name=l4 lab=VSS}
N 1370 170 1370 210 {lab=S2}
C {devices/lab_wire.sym} 1370 190 0 0 {name=l5 lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 1350 240 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN1: NAND5 stack, as MNC} 1490 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 240 0 1 {name=l6 lab=VSS}
N 1370 270 1370 310 {lab=S3}
C {devices/lab_wire.sym} 1370 290 0 0 {name=l7 lab=S3}
C {sky130_fd_pr/nfet_01v8.sym} 1350 340 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN2: NAND5 stack, as MNC} 1490 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 340 0 1 {name=l8 lab=VSS}
N 1370 370 1370 410 {lab=S4}
C {devices/lab_wire.sym} 1370 390 0 0 {name=l9 lab=S4}
C {sky130_fd_pr/nfet_01v8.sym} 1350 440 0 0 {name=MN3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN3: NAND5 stack, as MNC} 1490 420 0 0 0.2 0.2 {}
N 1370 440 1370 540 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -220 0 0 {name=MPD W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MPD: driver pull-up, PD side: two 2.0 um hvt in series raise
~40 fF of WL (32 access gates + ~15 fF wire, est.)
well inside the write phase} 2350 -245 0 0 0.2 0.2 {}
N 2000 -220 2180 -220 {lab=PD}
N 2220 -300 2220 -220 {lab=VDD}
N 2220 -190 2220 -130 {lab=P1}
C {devices/lab_wire.sym} 2220 -160 0 1 {name=l10 lab=P1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -100 0 0 {name=MPX W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {MPX: driver pull-up, X side, as MPD} 2350 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l11 lab=VDD}
N 2180 -100 2180 200 {lab=X}
N 2220 -70 2220 170 {lab=WL}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNX W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNX: driver pull-down, 2x minimum:
WL falls before the bitlines return high;
holds unselected WLs at VSS} 2240 250 0 0 0.2 0.2 {}
N 2220 200 2220 540 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MNP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MNP: PD clamp, minimum: the PD
PMOS has already cut the pull-up} 2450 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l12 lab=PD}
N 2420 200 2420 540 {lab=VSS}
N 2220 100 2420 100 {lab=WL}
N 2420 100 2420 170 {lab=WL}
N 2420 100 2700 100 {lab=WL}
