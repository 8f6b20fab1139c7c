v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tcam_cmp_cell: the two compare stacks of the NOR ternary cell, data gates as ports} 0 -160 0 0 0.3 0.3 {}
T {used with A = B = VSS in the all-X dummy word, and with A, B tied to a stored value in compare-only benches} 0 -130 0 0 0.3 0.3 {}
T {NMOS bodies at VSS.} 0 -100 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 240 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} 60 160 0 0 {name=p2 lab=A}
C {devices/ipin.sym} 1040 160 0 1 {name=p3 lab=B}
C {devices/ipin.sym} 1040 60 0 1 {name=p4 lab=SL}
C {devices/ipin.sym} 60 60 0 0 {name=p5 lab=SLB}
C {devices/iopin.sym} 60 0 0 1 {name=p6 lab=ML}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack 1, searchline side: minimum, the same drain on ML for every key} 350 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack 1, data side: minimum; with S1 about 6 kOhm, I1*R < 0.15 V} 350 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 1 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack 2, searchline side: minimum} 1120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 1 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack 2, data side: minimum} 1120 150 0 0 0.2 0.2 {}
N 60 0 220 0 {lab=ML}
N 220 0 880 0 {lab=ML}
N 220 30 220 0 {lab=ML}
N 880 30 880 0 {lab=ML}
N 60 60 180 60 {lab=SLB}
N 60 160 180 160 {lab=A}
N 1040 60 920 60 {lab=SL}
N 1040 160 920 160 {lab=B}
N 220 90 220 130 {lab=n1}
C {devices/lab_wire.sym} 220 110 0 0 {name=l1 lab=n1}
N 880 90 880 130 {lab=n2}
C {devices/lab_wire.sym} 880 110 0 1 {name=l2 lab=n2}
N 220 60 330 60 {lab=VSS}
N 330 60 330 240 {lab=VSS}
N 220 160 220 190 {lab=VSS}
N 880 60 770 60 {lab=VSS}
N 770 60 770 240 {lab=VSS}
N 880 160 880 190 {lab=VSS}
N 60 240 220 240 {lab=VSS}
N 220 240 330 240 {lab=VSS}
N 330 240 770 240 {lab=VSS}
N 770 240 880 240 {lab=VSS}
N 220 190 220 240 {lab=VSS}
N 880 190 880 240 {lab=VSS}
