v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sl_replica: a searchline that falls at every search's CLK rise through a driver like the real ones} -300 -660 0 0 0.3 0.3 {}
T {(design review R4); the real lines have moved in the low phase before, so this is the worst case:} -300 -630 0 0 0.3 0.3 {}
T {EVAL rises only once a cell-sized stack on its far end has turned off.} -300 -600 0 0 0.3 0.3 {}
T {Left to right: clock inverter, NAND3 and driver, the 8 compare-gate loads on REPSL (a real SL at half scale: half its drive and load), the far-end stack and the EVAL buffer.} -300 -560 0 0 0.3 0.3 {}
T {cb reaches the far-end gates by name. NMOS bodies at VSS, PMOS bodies at VDD.} -300 -530 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -50 0 0 {name=p3 lab=CLKS}
C {devices/ipin.sym} 300 200 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} 1300 -250 0 0 {name=p5 lab=REPSL}
C {devices/opin.sym} 4900 -50 0 0 {name=p6 lab=EVAL}
N -300 -400 4720 -400 {lab=VDD}
N -300 400 4720 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MC1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MC1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MC1N, MC1P: clock
inverter: minimum} 30 135 0 0 0.2 0.2 {}
N 20 -400 20 -200 {lab=VDD}
N 20 100 20 400 {lab=VSS}
N 20 -170 20 70 {lab=cb}
N -20 -200 -20 100 {lab=CLKS}
N -300 -50 -20 -50 {lab=CLKS}
N 20 -50 250 -50 {lab=cb}
N 250 -50 250 0 {lab=cb}
N 250 0 860 0 {lab=cb}
C {devices/lab_wire.sym} 160 -50 0 0 {name=l1 lab=cb}
C {devices/lab_pin.sym} 300 100 0 0 {name=l2 lab=VDD}
N 300 100 860 100 {lab=VDD}
N 300 200 860 200 {lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MAPA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=MAPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MAPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MANA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MANB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MANC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MANA, MANB, MANC, MAPA, MAPB, MAPC:
the SL NAND3 at half width: it drives
the half-width driver below} 930 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 900 100 0 1 {name=l4 lab=VSS}
N 420 -400 420 -200 {lab=VDD}
N 580 -400 580 -200 {lab=VDD}
N 740 -400 740 -200 {lab=VDD}
N 380 -200 380 0 {lab=cb}
N 540 -200 540 100 {lab=VDD}
N 700 -200 700 200 {lab=PDB}
N 420 -170 420 -120 {lab=rn}
N 580 -170 580 -120 {lab=rn}
N 740 -170 740 -120 {lab=rn}
N 420 -120 1180 -120 {lab=rn}
C {devices/lab_wire.sym} 1050 -120 0 0 {name=l5 lab=rn}
N 900 -120 900 -30 {lab=rn}
N 900 30 900 70 {lab=A_x1}
C {devices/lab_wire.sym} 900 50 0 0 {name=l6 lab=A_x1}
N 900 130 900 170 {lab=A_x2}
C {devices/lab_wire.sym} 900 150 0 0 {name=l7 lab=A_x2}
N 900 200 900 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MA1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MA1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MA1N, MA1P: at half width for half a line (16 loads had 1.68/0.84)} 1240 -340 0 0 0.2 0.2 {}
N 1220 -400 1220 -200 {lab=VDD}
N 1220 100 1220 400 {lab=VSS}
N 1220 -170 1220 70 {lab=REPSL}
N 1180 -200 1180 100 {lab=rn}
N 1220 -50 1300 -50 {lab=REPSL}
N 1300 -250 1300 200 {lab=REPSL}
N 1300 200 3480 200 {lab=REPSL}
T {MLD0 to MLD7: load: one compare gate of a cell; half a real SL's, for half its energy at the same slope} 1400 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=MLD0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1380 200 1380 250 {lab=REPSL}
N 1420 220 1420 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 250 0 0 {name=MLD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1500 200 1500 250 {lab=REPSL}
N 1540 220 1540 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 250 0 0 {name=MLD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 200 1620 250 {lab=REPSL}
N 1660 220 1660 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 250 0 0 {name=MLD3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1740 200 1740 250 {lab=REPSL}
N 1780 220 1780 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 250 0 0 {name=MLD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1860 200 1860 250 {lab=REPSL}
N 1900 220 1900 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MLD5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1980 200 1980 250 {lab=REPSL}
N 2020 220 2020 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 250 0 0 {name=MLD6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2100 200 2100 250 {lab=REPSL}
N 2140 220 2140 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 250 0 0 {name=MLD7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2220 200 2220 250 {lab=REPSL}
N 2260 220 2260 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MST1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MST1: far-end stack: a cell's,
searchline side} 3630 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l8 lab=VSS}
N 3520 230 3520 270 {lab=rx1}
C {devices/lab_wire.sym} 3520 250 0 0 {name=l9 lab=rx1}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MST2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MST2: far-end stack: a cell's,
data side on} 3630 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l10 lab=VDD}
N 3520 300 3520 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=MPU W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPU: weak pull-up (L = 1, ~5 uA):
RX rises only once the stack
is nearly off} 3630 -215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l11 lab=cb}
N 3520 -400 3520 -200 {lab=VDD}
N 3520 -170 3520 170 {lab=RX}
N 3520 0 4280 0 {lab=RX}
C {devices/lab_wire.sym} 3650 0 0 0 {name=l12 lab=RX}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MPD: holds RX low while
the clock is low} 3830 135 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l13 lab=cb}
N 3820 0 3820 70 {lab=RX}
N 3820 100 3820 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -200 0 0 {name=ME1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 100 0 0 {name=ME1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ME1N, ME1P: EVAL buffer: low trip,
so EVAL waits for RX well up} 4330 135 0 0 0.2 0.2 {}
N 4320 -400 4320 -200 {lab=VDD}
N 4320 100 4320 400 {lab=VSS}
N 4320 -170 4320 70 {lab=ex}
N 4280 -200 4280 100 {lab=RX}
N 4320 -50 4680 -50 {lab=ex}
C {devices/lab_wire.sym} 4500 -50 0 0 {name=l14 lab=ex}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -200 0 0 {name=ME2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 100 0 0 {name=ME2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ME2N, ME2P: EVAL driver:
strobe_gen's gates (~6 fF)} 4730 135 0 0 0.2 0.2 {}
N 4720 -400 4720 -200 {lab=VDD}
N 4720 100 4720 400 {lab=VSS}
N 4720 -170 4720 70 {lab=EVAL}
N 4680 -200 4680 100 {lab=ex}
N 4720 -50 4900 -50 {lab=EVAL}
