v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy_sense: the all-X dummy word's first-segment sensor; its trip is STOP, which ends every M1} -260 -620 0 0 0.3 0.3 {}
T {The dummy ML1 carries a linear lead capacitor so that it trips after every matching word (design review R2).} -260 -590 0 0 0.3 0.3 {}
T {Same M1, switch, reset, N1 and set-reset sense latch as mlsa1; the dummy's Npass and ML2 reset sit in its own mlsa2 (MLSO = STOP).} -260 -560 0 0 0.3 0.3 {}
T {The latch: MO1 (SB to STOP) against the keepers MKS+MKL / MKN+MKR (STOP to SB), drawn crossed. NMOS bodies at VSS, PMOS bodies at VDD.} -260 -530 0 0 0.3 0.3 {}
C {devices/iopin.sym} -250 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -250 180 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -250 -340 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -250 -200 0 0 {name=p4 lab=CHGB}
C {devices/ipin.sym} 480 -320 0 0 {name=p5 lab=RUN}
C {devices/ipin.sym} -250 60 0 0 {name=p6 lab=MLRST}
C {devices/iopin.sym} -250 -80 0 1 {name=p7 lab=DML1}
C {devices/opin.sym} 1630 -60 0 0 {name=p8 lab=STOP}
C {devices/opin.sym} 1900 -240 0 0 {name=p9 lab=STOPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M1 W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {dummy M1: the same as every word's M1,
so the race is fair} 30 -306 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSW W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {charge switch: as in mlsa1 (W = 1)} 30 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 60 0 0 {name=CLEAD W=1.2 L=1.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {lead: linear MIM 1.2 x 1.2 um, ~3 fF; with the drawn wire to it the
dummy ML1 carries ~45% more than a word's ML1 (C1 ~9 fF), sized from the spread
of I1 and N1 threshold (4 sigma ~25 to 35%);
a MOS cap would deplete below Vth
(design review R2)} 345 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {dummy ML1 reset: as in mlsa1} 30 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {dummy N1: the same device
as each word's N1} 580 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -320 0 0 {name=MPRE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as in mlsa1} 580 -286 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -320 0 1 {name=MKS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as in mlsa1: the high keeper's switch,
gate STOP at L = 0.15} 1070 -286 0 1 0.2 0.2 {}
T {as in mlsa1: the high keeper's length, always on,
L = 1.85 in series with MKS (as weak as one L = 2)} 1070 -470 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -160 0 1 {name=MKN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as in mlsa1} 1070 -128 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 1 {name=MKR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as in mlsa1: no fight with MPRE in reset} 1070 70 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -320 0 0 {name=MO1P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {STOP driver: dummy Npass, the CHGB gate
and STOPB (~8 fF)} 1380 -286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -160 0 0 {name=MO1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {STOP driver: dummy Npass, the CHGB gate
and STOPB (~8 fF)} 1380 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -320 0 0 {name=MO2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {STOPB: the CHGB gate of strobe_gen
(2 um PMOS + 2 um NMOS): 2x} 1730 -286 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -160 0 0 {name=MO2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {STOPB: the CHGB gate of strobe_gen
(2 um PMOS + 2 um NMOS): 2x} 1730 -128 0 0 0.2 0.2 {}
N -250 -420 20 -420 {lab=VDD}
N 20 -420 570 -420 {lab=VDD}
N 570 -420 1080 -420 {lab=VDD}
N 1080 -420 1370 -420 {lab=VDD}
N 1370 -420 1720 -420 {lab=VDD}
N 20 -370 20 -420 {lab=VDD}
N 20 -340 20 -370 {lab=VDD}
N 570 -350 570 -420 {lab=VDD}
N 570 -320 570 -350 {lab=VDD}
N 1370 -350 1370 -420 {lab=VDD}
N 1370 -320 1370 -350 {lab=VDD}
N 1720 -350 1720 -420 {lab=VDD}
N 1720 -320 1720 -350 {lab=VDD}
N -250 180 20 180 {lab=VSS}
N 20 180 330 180 {lab=VSS}
N 330 180 570 180 {lab=VSS}
N 570 180 1080 180 {lab=VSS}
N 1080 180 1370 180 {lab=VSS}
N 1370 180 1720 180 {lab=VSS}
N 20 90 20 180 {lab=VSS}
N 20 60 20 90 {lab=VSS}
N 330 90 330 180 {lab=VSS}
N 570 30 570 180 {lab=VSS}
N 570 0 570 30 {lab=VSS}
N 1080 30 1080 180 {lab=VSS}
N 1080 0 1080 30 {lab=VSS}
N 1370 -130 1370 180 {lab=VSS}
N 1370 -160 1370 -130 {lab=VSS}
N 1720 -130 1720 180 {lab=VSS}
N 1720 -160 1720 -130 {lab=VSS}
N -250 -340 -20 -340 {lab=VBP}
N -250 -200 -20 -200 {lab=CHGB}
N -250 60 -20 60 {lab=MLRST}
N 20 -310 20 -270 {lab=md}
N 20 -270 20 -230 {lab=md}
C {devices/lab_wire.sym} 20 -270 0 0 {name=l1 lab=md}
N 20 -200 140 -200 {lab=VDD}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l2 lab=VDD}
N 20 -170 20 -80 {lab=DML1}
N 20 -80 20 0 {lab=DML1}
N 20 0 20 30 {lab=DML1}
N -250 -80 20 -80 {lab=DML1}
N 20 0 330 0 {lab=DML1}
N 330 0 530 0 {lab=DML1}
N 330 0 330 30 {lab=DML1}
N 480 -320 530 -320 {lab=RUN}
N 570 -290 570 -250 {lab=SB}
N 570 -250 570 -30 {lab=SB}
N 570 -250 1080 -250 {lab=SB}
C {devices/lab_wire.sym} 800 -250 0 0 {name=l3 lab=SB}
N 1080 -290 1080 -250 {lab=SB}
N 1080 -250 1080 -230 {lab=SB}
N 1080 -230 1080 -190 {lab=SB}
N 1080 -230 1160 -230 {lab=SB}
N 1160 -230 1330 -320 {lab=SB}
N 1160 -230 1330 -160 {lab=SB}
N 1080 -130 1080 -80 {lab=kn}
N 1080 -80 1080 -30 {lab=kn}
C {devices/lab_wire.sym} 1080 -80 0 1 {name=l4 lab=kn}
N 1080 -160 960 -160 {lab=VSS}
C {devices/lab_pin.sym} 960 -160 0 0 {name=l5 lab=VSS}
N 1120 0 1160 0 {lab=RUN}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l6 lab=RUN}
N 1370 -290 1370 -250 {lab=STOP}
N 1370 -250 1370 -230 {lab=STOP}
N 1370 -230 1370 -190 {lab=STOP}
N 1370 -230 1290 -230 {lab=STOP}
N 1290 -230 1120 -320 {lab=STOP}
N 1290 -230 1120 -160 {lab=STOP}
N 1370 -250 1630 -250 {lab=STOP}
N 1630 -250 1680 -250 {lab=STOP}
N 1630 -250 1630 -60 {lab=STOP}
N 1680 -320 1680 -250 {lab=STOP}
N 1680 -250 1680 -160 {lab=STOP}
N 1720 -290 1720 -240 {lab=STOPB}
N 1720 -240 1720 -190 {lab=STOPB}
N 1720 -240 1900 -240 {lab=STOPB}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -390 0 1 {name=MKL W=0.42 L=1.85 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1080 -390 1080 -420 {lab=VDD}
N 1080 -360 1080 -350 {lab=kp}
C {devices/lab_wire.sym} 1080 -355 0 1 {name=l40 lab=kp}
N 1120 -390 1160 -390 {lab=VSS}
C {devices/lab_pin.sym} 1160 -390 0 1 {name=l41 lab=VSS}
N 1080 -320 1040 -320 {lab=VDD}
C {devices/lab_pin.sym} 1040 -320 0 0 {name=l42 lab=VDD}
