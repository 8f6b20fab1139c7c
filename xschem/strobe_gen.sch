v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_gen: the dummy word's own second-segment decision, the guard, STROBE, VALID and the resets} -400 -900 0 0 0.3 0.3 {}
T {STROBE = guard-delayed dummy decision; it ends at DONE, four stages after the dummy word's own latch (mlsa2, fired} -400 -870 0 0 0.3 0.3 {}
T {by STROBE) has captured its decision (DQ, design review F3); RUN and CHGB end at DONE too (early reset).} -400 -840 0 0 0.3 0.3 {}
T {VALID follows DONE while CLK is high and holds it while CLK is low: high after every MATCH has captured, low at the next rise.} -400 -810 0 0 0.3 0.3 {}
T {Top: dummy comparator, guard, strobe latch, STROBE. Middle: done delay, RUN/MLRST, CHGB, EVALB. Bottom: the VALID latch.} -400 -770 0 0 0.3 0.3 {}
T {STR, MLRST, EVAL, EVALB, RUNW, e2, e3, CLKC and clkcb reach their other gates by name. NMOS bodies at VSS, PMOS bodies at VDD.} -400 -740 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -500 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} 400 -150 0 1 {name=p4 lab=VREF}
C {devices/ipin.sym} -300 2250 0 0 {name=p5 lab=CLKC}
C {devices/ipin.sym} 3500 1050 0 0 {name=p6 lab=EVAL}
C {devices/ipin.sym} 2600 1320 0 0 {name=p7 lab=STOP}
C {devices/ipin.sym} 2600 1200 0 0 {name=p8 lab=STOPB}
C {devices/ipin.sym} -400 -150 0 0 {name=p9 lab=DML2}
C {devices/ipin.sym} -300 1050 0 0 {name=p10 lab=DQ}
C {devices/opin.sym} 2400 1050 0 0 {name=p11 lab=RUN}
C {devices/opin.sym} 2050 800 0 0 {name=p12 lab=MLRST}
C {devices/opin.sym} 3250 980 0 0 {name=p13 lab=CHGB}
C {devices/opin.sym} 3850 -50 0 0 {name=p14 lab=STROBE}
C {devices/opin.sym} 3900 1050 0 0 {name=p15 lab=EVALB}
C {devices/opin.sym} 1900 2250 0 0 {name=p16 lab=VALID}
N -400 -600 3620 -600 {lab=VDD}
N -400 400 3620 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MTAIL W=4 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTAIL: dummy comparator tail: 4 units, ~13 to 19 uA over
the bias range, so OUTD slews in ~0.2 ns} 130 -530 0 0 0.2 0.2 {}
N -300 -500 -20 -500 {lab=VBP}
N 20 -600 20 -500 {lab=VDD}
N 20 -470 20 -430 {lab=td}
C {devices/lab_wire.sym} 20 -450 0 0 {name=l1 lab=td}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MTSW W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTSW: dummy tail switch: on from the race's start (not from
STOP), so the pair is biased when DML2 steps} 130 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=MLRST}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
N 20 -370 20 -330 {lab=tx}
C {devices/lab_wire.sym} 20 -350 0 0 {name=l4 lab=tx}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MTSW2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MTSW2: dummy tail switch, second: off once the strobe latch
has set (STR), so the comparator draws no current for the
rest of the search; as MTSW} 130 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l5 lab=STR}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l6 lab=VDD}
N 20 -270 20 -220 {lab=cs}
N -180 -220 220 -220 {lab=cs}
C {devices/lab_wire.sym} 100 -220 0 0 {name=l7 lab=cs}
N -180 -220 -180 -180 {lab=cs}
N 220 -220 220 -180 {lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l8 lab=VDD}
N -400 -150 -220 -150 {lab=DML2}
C {sky130_fd_pr/pfet_01v8.sym} 240 -150 0 1 {name=MPB W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l9 lab=VDD}
N 260 -150 400 -150 {lab=VREF}
T {MPA: dummy pair: W*L = 1 um2, the same gate load on
DML2 as a word's latch input on ML2
MPB: dummy pair, VREF side: as MPA} 280 -120 0 0 0.2 0.2 {}
N -180 -120 -180 70 {lab=da}
C {devices/lab_wire.sym} -180 -50 0 0 {name=l10 lab=da}
C {sky130_fd_pr/nfet_01v8.sym} -160 100 0 1 {name=MLA W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MLB W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MLA: mirror diode: 0.5/0.5, small for a quick OUTD
MLB: mirror output: as MLA} -170 150 0 0 0.2 0.2 {}
N -140 100 180 100 {lab=da}
N -180 40 -120 40 {lab=da}
N -120 40 -120 100 {lab=da}
N -180 100 -180 400 {lab=VSS}
N 220 100 220 400 {lab=VSS}
N 220 -120 220 70 {lab=OUTD}
N 220 -20 680 -20 {lab=OUTD}
C {devices/lab_wire.sym} 550 -20 0 0 {name=l11 lab=OUTD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MCLR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MCLR: holds OUTD low
until the dummy trips} 440 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 100 0 0 {name=l12 lab=STOPB}
N 420 -20 420 70 {lab=OUTD}
N 420 100 420 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MG0P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MG0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MG0N, MG0P: guard stage 0:
minimum, squares the
comparator edge} 730 135 0 0 0.2 0.2 {}
N 720 -600 720 -200 {lab=VDD}
N 720 100 720 400 {lab=VSS}
N 720 -170 720 70 {lab=g0}
N 680 -200 680 100 {lab=OUTD}
N 720 -50 980 -50 {lab=g0}
C {devices/lab_wire.sym} 850 -50 0 0 {name=l13 lab=g0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MG1P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MG1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MG1N, MG1P: guard stage: L = 0.5,
~0.2 ns each; 2 stages (an even count
keeps SET in phase) cover the mismatch
decay, tracking the NMOS stack over
corners} 1030 135 0 0 0.2 0.2 {}
N 1020 -600 1020 -200 {lab=VDD}
N 1020 100 1020 400 {lab=VSS}
N 1020 -170 1020 70 {lab=g1}
N 980 -200 980 100 {lab=g0}
N 1020 -50 1280 -50 {lab=g1}
C {devices/lab_wire.sym} 1150 -50 0 0 {name=l14 lab=g1}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MG2P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MG2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MG2N, MG2P: guard stage: L = 0.5,
~0.2 ns each; 2 stages (an even count
keeps SET in phase) cover the mismatch
decay, tracking the NMOS stack over
corners} 1330 135 0 0 0.2 0.2 {}
N 1320 -600 1320 -200 {lab=VDD}
N 1320 100 1320 400 {lab=VSS}
N 1320 -170 1320 70 {lab=g2}
N 1280 -200 1280 100 {lab=g1}
N 1320 -50 1580 -50 {lab=g2}
C {devices/lab_wire.sym} 1450 -50 0 0 {name=l15 lab=g2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MG7P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MG7N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MG7N, MG7P: guard
output: minimum} 1630 135 0 0 0.2 0.2 {}
N 1620 -600 1620 -200 {lab=VDD}
N 1620 100 1620 400 {lab=VSS}
N 1620 -170 1620 70 {lab=SET}
N 1580 -200 1580 100 {lab=g2}
N 1620 -50 1760 -50 {lab=SET}
C {devices/lab_wire.sym} 1700 -50 0 0 {name=l16 lab=SET}
N 1760 -480 1760 0 {lab=SET}
N 1760 0 2080 0 {lab=SET}
N 1760 -480 2080 -480 {lab=SET}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MLEP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1920 -600 1920 -400 {lab=VDD}
N 1920 -370 1920 -250 {lab=sn}
N 1880 -400 1880 -150 {lab=EVAL}
C {devices/lab_pin.sym} 1840 -150 0 0 {name=l17 lab=EVAL}
N 1840 -150 2080 -150 {lab=EVAL}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -480 0 0 {name=MLSP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 -600 2120 -480 {lab=VDD}
N 2120 -450 2120 -410 {lab=sp}
C {devices/lab_wire.sym} 2120 -430 0 0 {name=l18 lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -380 0 0 {name=MLHP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l19 lab=STR}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l20 lab=VDD}
N 2120 -350 2120 -180 {lab=sn}
N 1920 -250 2120 -250 {lab=sn}
N 2120 -250 2580 -250 {lab=sn}
C {devices/lab_wire.sym} 2350 -250 0 0 {name=l21 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=MLE W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l22 lab=VSS}
N 2120 -120 2120 -30 {lab=sx}
N 2120 -80 2320 -80 {lab=sx}
N 2320 -80 2320 -30 {lab=sx}
C {devices/lab_wire.sym} 2220 -80 0 0 {name=l23 lab=sx}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MLS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 0 2120 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MLH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l24 lab=STR}
N 2320 0 2320 400 {lab=VSS}
T {MLE: strobe latch, EVAL leg: 0.84 for a quick set
MLS: strobe latch set: 0.84
MLH: strobe latch hold: minimum
MLEP: strobe latch clear when EVAL falls
MLSP: strobe latch pull-up, SET leg
MLHP: strobe latch pull-up, hold leg} 2250 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=ML1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=ML1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ML1N, ML1P: strobe latch
output: minimum} 2630 135 0 0 0.2 0.2 {}
N 2620 -600 2620 -200 {lab=VDD}
N 2620 100 2620 400 {lab=VSS}
N 2620 -170 2620 70 {lab=STR}
N 2580 -250 2580 100 {lab=sn}
N 2620 -50 2800 -50 {lab=STR}
C {devices/lab_wire.sym} 2700 -50 0 0 {name=l25 lab=STR}
N 2800 -50 2800 0 {lab=STR}
N 2800 0 3200 0 {lab=STR}
C {devices/lab_pin.sym} 2800 100 0 0 {name=l26 lab=e3}
N 2800 100 3200 100 {lab=e3}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MS1P W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -200 0 0 {name=MS1Q W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 0 0 0 {name=MS1N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 100 0 0 {name=MS1M W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MS1N: strb = NAND(STR, DONEB): STROBE ends
at DONE, before MLSO clears (series 0.64)
MS1M: strb = NAND(STR, DONEB): e3 is DONEB,
three stages after DQ
MS1P, MS1Q: strb = NAND(STR, DONEB)} 3270 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3240 0 0 1 {name=l27 lab=VSS}
N 2920 -600 2920 -200 {lab=VDD}
N 3080 -600 3080 -200 {lab=VDD}
N 2880 -200 2880 0 {lab=STR}
N 3040 -200 3040 100 {lab=e3}
N 2920 -170 2920 -120 {lab=strb}
N 3080 -170 3080 -120 {lab=strb}
N 2920 -120 3580 -120 {lab=strb}
C {devices/lab_wire.sym} 3400 -120 0 0 {name=l28 lab=strb}
N 3240 -120 3240 -30 {lab=strb}
N 3240 30 3240 70 {lab=S_x}
C {devices/lab_wire.sym} 3240 50 0 0 {name=l29 lab=S_x}
N 3240 100 3240 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MS2P W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MS2N W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MS2N, MS2P: STROBE driver: 16 latch-fire
NAND gates (~25 fF) and wire (~10 fF)} 3630 135 0 0 0.2 0.2 {}
N 3620 -600 3620 -200 {lab=VDD}
N 3620 100 3620 400 {lab=VSS}
N 3620 -170 3620 70 {lab=STROBE}
N 3580 -200 3580 100 {lab=strb}
N 3620 -50 3850 -50 {lab=STROBE}
N -300 700 3720 700 {lab=VDD}
C {devices/lab_pin.sym} -300 700 0 0 {name=l30 lab=VDD}
N -300 1500 3720 1500 {lab=VSS}
C {devices/lab_pin.sym} -300 1500 0 0 {name=l31 lab=VSS}
T {MJ0N, MJ0P, MJ1N, MJ1P, MJ2N, MJ2P, MJ3N, MJ3P (above): done delay: 4 stages of L = 0.3 (~0.3 ns)
from the dummy capture DQ, so every word has captured before STROBE ends and the early reset} 0 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MJ0P W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MJ0N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 700 20 900 {lab=VDD}
N 20 1200 20 1500 {lab=VSS}
N 20 930 20 1170 {lab=e1}
N -20 900 -20 1200 {lab=DQ}
N -300 1050 -20 1050 {lab=DQ}
N 20 1050 280 1050 {lab=e1}
C {devices/lab_wire.sym} 150 1050 0 0 {name=l32 lab=e1}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MJ1P W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MJ1N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 700 320 900 {lab=VDD}
N 320 1200 320 1500 {lab=VSS}
N 320 930 320 1170 {lab=e2}
N 280 900 280 1200 {lab=e1}
N 320 1050 580 1050 {lab=e2}
C {devices/lab_wire.sym} 450 1050 0 0 {name=l33 lab=e2}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MJ2P W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MJ2N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 700 620 900 {lab=VDD}
N 620 1200 620 1500 {lab=VSS}
N 620 930 620 1170 {lab=e3}
N 580 900 580 1200 {lab=e2}
N 620 1050 880 1050 {lab=e3}
C {devices/lab_wire.sym} 750 1050 0 0 {name=l34 lab=e3}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MJ3P W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MJ3N W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 700 920 900 {lab=VDD}
N 920 1200 920 1500 {lab=VSS}
N 920 930 920 1170 {lab=DONE}
N 880 900 880 1200 {lab=e3}
N 920 1050 1100 1050 {lab=DONE}
C {devices/lab_wire.sym} 1010 1050 0 0 {name=l35 lab=DONE}
N 1100 950 1100 1200 {lab=DONE}
N 1100 950 1380 950 {lab=DONE}
N 1100 1200 1380 1200 {lab=DONE}
C {sky130_fd_pr/pfet_01v8.sym} 1400 850 0 0 {name=MRPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l36 lab=EVALB}
N 1420 700 1420 850 {lab=VDD}
N 1420 880 1420 920 {lab=R_x}
C {devices/lab_wire.sym} 1420 900 0 1 {name=l37 lab=R_x}
C {sky130_fd_pr/pfet_01v8.sym} 1400 950 0 0 {name=MRPB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l38 lab=VDD}
N 1420 980 1420 1170 {lab=RUNW}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MRNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MRNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l39 lab=EVALB}
T {MRNA, MRNB, MRPA, MRPB:
RUN = EVAL AND NOT DONE
(early reset): minimum} 1650 1250 0 0 0.2 0.2 {}
N 1420 1200 1420 1500 {lab=VSS}
N 1620 1200 1620 1500 {lab=VSS}
N 1420 1100 1620 1100 {lab=RUNW}
N 1620 1100 1620 1170 {lab=RUNW}
N 1620 1100 1880 1100 {lab=RUNW}
C {devices/lab_wire.sym} 1750 1100 0 0 {name=l40 lab=RUNW}
C {sky130_fd_pr/pfet_01v8.sym} 1900 900 0 0 {name=MR1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MR1N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MR1N, MR1P: MLRST driver: 34 reset
gates and 17 MLSO latches (~50 fF);
MR1N: 1.5 um: its fall releases ML1's
reset with the sources' switch-on, not
after it (less current into the reset);
MR1P's rise is the early reset, not
timed: 0.84 (less drain on MLRST)} 1930 1235 0 0 0.2 0.2 {}
N 1920 700 1920 900 {lab=VDD}
N 1920 1200 1920 1500 {lab=VSS}
N 1920 930 1920 1170 {lab=MLRST}
N 1880 900 1880 1200 {lab=RUNW}
N 1920 1050 2180 1050 {lab=MLRST}
N 2050 800 2050 1050 {lab=MLRST}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=MR2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MR2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MR2N, MR2P: RUN driver: 17
precharge PMOS gates (~30 fF); MR2N's
fall is the early reset, not timed: 0.42} 2230 1235 0 0 0.2 0.2 {}
N 2220 700 2220 900 {lab=VDD}
N 2220 1200 2220 1500 {lab=VSS}
N 2220 930 2220 1170 {lab=RUN}
N 2180 900 2180 1200 {lab=MLRST}
N 2220 1050 2400 1050 {lab=RUN}
C {devices/lab_pin.sym} 2600 1100 0 0 {name=l41 lab=RUNW}
N 2600 1100 3000 1100 {lab=RUNW}
N 2600 1200 3000 1200 {lab=STOPB}
C {sky130_fd_pr/pfet_01v8.sym} 2700 900 0 0 {name=MCPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2860 900 0 0 {name=MCPB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3020 1100 0 0 {name=MCNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3020 1200 0 0 {name=MCNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MCNA: CHGB = NAND(RUNW, STOPB) drives the 17 charge
switches (~17 um of gate and wire, ~45 fF) itself: 2 um,
one stage after STOP's inverse
MCNB: CHGB = NAND(RUNW, STOPB): 2 um
MCPB: 3 um: CHGB's rise on STOP ends the race; 3 um
turns the 17 sources off sooner than 2 (4 no better)
MCPA: 0.42: CHGB has risen on STOP before RUNW falls,
so MCPA only holds it high between searches} 3070 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3040 1100 0 1 {name=l42 lab=VSS}
N 2720 700 2720 900 {lab=VDD}
N 2880 700 2880 900 {lab=VDD}
N 2680 900 2680 1100 {lab=RUNW}
N 2840 900 2840 1200 {lab=STOPB}
N 2720 930 2720 980 {lab=CHGB}
N 2880 930 2880 980 {lab=CHGB}
N 2720 980 3250 980 {lab=CHGB}
N 3040 980 3040 1070 {lab=CHGB}
N 3040 1130 3040 1170 {lab=C_x}
C {devices/lab_wire.sym} 3040 1150 0 0 {name=l43 lab=C_x}
N 3040 1200 3040 1500 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 900 0 0 {name=ME0P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1200 0 0 {name=ME0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ME0N, ME0P: EVALB: minimum} 3730 1235 0 0 0.2 0.2 {}
N 3720 700 3720 900 {lab=VDD}
N 3720 1200 3720 1500 {lab=VSS}
N 3720 930 3720 1170 {lab=EVALB}
N 3680 900 3680 1200 {lab=EVAL}
N 3500 1050 3680 1050 {lab=EVAL}
N 3720 1050 3900 1050 {lab=EVALB}
N -300 1900 1720 1900 {lab=VDD}
C {devices/lab_pin.sym} -300 1900 0 0 {name=l44 lab=VDD}
N -300 2700 1720 2700 {lab=VSS}
C {devices/lab_pin.sym} -300 2700 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MV0P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MV0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MV0N, MV0P: local clock
inverter: minimum} 30 2435 0 0 0.2 0.2 {}
N 20 1900 20 2100 {lab=VDD}
N 20 2400 20 2700 {lab=VSS}
N 20 2130 20 2370 {lab=clkcb}
N -20 2100 -20 2400 {lab=CLKC}
N -300 2250 -20 2250 {lab=CLKC}
N 20 2250 140 2250 {lab=clkcb}
C {devices/lab_pin.sym} 140 2250 0 1 {name=l46 lab=clkcb}
C {devices/lab_pin.sym} 300 2220 0 0 {name=l47 lab=e2}
N 300 2220 580 2220 {lab=e2}
C {sky130_fd_pr/nfet_01v8.sym} 400 2250 0 0 {name=MVT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 2 0 {name=MVT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MVT1N, MVT1P: VALID latch input, open while
CLK is high: from e2, two stages after the
dummy's capture DQ} 300 2090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 2250 0 0 {name=l48 lab=CLKC}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l50 lab=clkcb}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l51 lab=VDD}
N 420 2280 880 2280 {lab=v}
C {devices/lab_wire.sym} 800 2280 0 0 {name=l52 lab=v}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=MV1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MV1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MV1N, MV1P: VALID
latch: minimum} 930 2435 0 0 0.2 0.2 {}
N 920 1900 920 2100 {lab=VDD}
N 920 2400 920 2700 {lab=VSS}
N 920 2130 920 2370 {lab=vb}
N 880 2100 880 2400 {lab=v}
N 920 2250 1280 2250 {lab=vb}
C {devices/lab_wire.sym} 1050 2250 0 0 {name=l53 lab=vb}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2100 0 0 {name=MV2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=MV2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MV2N, MV2P:
VALID keeper:
minimum} 1330 2435 0 0 0.2 0.2 {}
N 1320 1900 1320 2100 {lab=VDD}
N 1320 2400 1320 2700 {lab=VSS}
N 1320 2130 1320 2370 {lab=vf}
N 1280 2100 1280 2400 {lab=vb}
N 1320 2250 1450 2250 {lab=vf}
N 1450 2250 1450 2480 {lab=vf}
N 1200 2480 1450 2480 {lab=vf}
N 1200 2480 1200 2520 {lab=vf}
C {devices/lab_wire.sym} 1390 2250 0 0 {name=l54 lab=vf}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2550 0 0 {name=MVT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2550 2 0 {name=MVT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MVT2N, MVT2P: VALID keeper gate,
closed while CLK is low} 1000 2610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 2550 0 0 {name=l55 lab=clkcb}
C {devices/lab_pin.sym} 1020 2550 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1240 2550 0 1 {name=l57 lab=CLKC}
C {devices/lab_pin.sym} 1200 2550 0 0 {name=l58 lab=VDD}
N 1020 2520 1200 2520 {lab=vf}
N 700 2580 1200 2580 {lab=v}
N 700 2280 700 2580 {lab=v}
N 1100 2250 1100 2000 {lab=vb}
N 1100 2000 1680 2000 {lab=vb}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2100 0 0 {name=MV3P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2400 0 0 {name=MV3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MV3N, MV3P: VALID output:
drives ~10 fF and a gate} 1730 2435 0 0 0.2 0.2 {}
N 1720 1900 1720 2100 {lab=VDD}
N 1720 2400 1720 2700 {lab=VSS}
N 1720 2130 1720 2370 {lab=VALID}
N 1680 2000 1680 2400 {lab=vb}
N 1720 2250 1900 2250 {lab=VALID}
