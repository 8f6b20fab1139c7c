v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tcam_cmp_cell: the two compare stacks of the NOR ternary cell, data gates as ports} -600 -400 0 0 0.3 0.3 {}
T {used with A = B = VSS in the all-X dummy word, and with A, B tied to a stored value in compare-only benches} -600 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -600 20 0 0 {name=p2 lab=A}
C {devices/ipin.sym} -600 40 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -600 60 0 0 {name=p4 lab=SL}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=SLB}
C {devices/iopin.sym} -600 100 0 0 {name=p6 lab=ML}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1000 lab=ML}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1001 lab=SLB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1002 lab=n1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1003 lab=VSS}
T {stack 1, searchline side: minimum, the same drain on ML for every key} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l1004 lab=n1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l1005 lab=A}
C {devices/lab_pin.sym} 920 30 0 1 {name=l1006 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l1007 lab=VSS}
T {stack 1, data side: minimum; with S1 about 6 kOhm, I1*R < 0.15 V} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1008 lab=ML}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1009 lab=SL}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1010 lab=n2}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1011 lab=VSS}
T {stack 2, searchline side: minimum} 1890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l1012 lab=n2}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l1013 lab=B}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l1014 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l1015 lab=VSS}
T {stack 2, data side: minimum} 2790 -20 0 0 0.2 0.2 {}
