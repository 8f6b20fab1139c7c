* bias_servo: loop gain of bias_mirror's release servo, its window held open (the stability row)
* Run by tools/loop_gain.py, once for each .ac injection: its deck includes the kit's header, a copy of
* bias_mirror with the probe's ports (subckt bias_mirror_loop) and sets .param inj_v and inj_i.
* loop:     MD's gate -> MD's current into SRV (35 fF integrator, IBIAS pulled out) -> servo PMOS MSV
*           -> x8 sink mirror -> BST (32-unit diode bank) -> DG -> MD's gate. The BST-VBP link is
*           outside the loop but loads BST, so VBP carries the macro's load.
* probe:    at MD's gate. The copy brings out DG (the gate net, driven from BST in the window) and MDG
*           (MD's gate alone). vprb joins them (0 V, AC inj_v, MDG = DG + inj_v) and iprb drives
*           AC inj_i into DG. Run V: inj_v=1, inj_i=0; run I: inj_v=0, inj_i=1.
* window:   the copy brings out the timer node TM2, and vtm holds it at VDD, where it stands when the
*           window opens: WIN stays high and the servo closed for the .op and the .ac. This hold is a
*           bench fixture for the analysis, not part of the circuit.
* stimulus: PD low through 200 ohm; 4 uA out of IBIAS through an on switch (as bias_wake); VREF 0.2 V
*           through 2 kOhm.
* load:     VBP as in bias_wake: the 17 charge sources (16 words' mlsa1 M1 and the dummy's), each
*           behind its on charge switch into a 0.3 V match line; the dummy comparator's tail behind its
*           on switch into 1.0 V; the VBP wire, 10 fF.
* measure:  .op (printed: the window, the servo's nodes, I1), then .ac 1 kHz to 100 GHz, 100 points a
*           decade; loop.dat holds v(dg), v(mdg) and i(vprb) for tools/loop_gain.py.

* supplies: the block's own VDD through a 0 V source
vdd vdd 0 {vdd}
vblk vdd vddb 0
xb vddb 0 ibias vref pd vbp dg mdg tm2 bias_mirror_loop

* the probe (see the header)
vprb mdg dg dc 0 ac {inj_v}
iprb 0 dg dc 0 ac {inj_i}

* the window held open: the timer node at VDD (see the header)
vtm tm2 0 {vdd}

* PD low (released) through 200 ohm
vpd pds 0 0
rpd pds pd 200

* bench bias: 4 uA out of IBIAS through a real switch (on), as in bias_wake
vbg bgs 0 {vdd}
rbg bgs bg 200
xsb ibias bg nsb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bib nsb 0 i = 4u*tanh(v(nsb)/0.05)

* VREF: 0.2 V through 2 kOhm
vrs vrs 0 0.2
rref vrs vref 2k

* match-line and tail common-source levels; charge source no. 1 measured through a 0 V source
vml ml 0 0.3
vtl tl 0 1.0
vm1 d1 ml 0

* 17 charge sources (16 words' mlsa1 M1, the dummy's dummy_sense M1): source at VDD, drain md<k>
* behind the word's charge switch (W=1 L=0.15, gate CHGB at 0 = on) onto the match line
xm1_1 md1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw1 d1 0 md1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_2 md2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw2 ml 0 md2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_3 md3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw3 ml 0 md3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_4 md4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw4 ml 0 md4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_5 md5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw5 ml 0 md5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_6 md6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw6 ml 0 md6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_7 md7 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw7 ml 0 md7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_8 md8 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw8 ml 0 md8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_9 md9 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw9 ml 0 md9 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_10 md10 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw10 ml 0 md10 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_11 md11 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw11 ml 0 md11 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_12 md12 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw12 ml 0 md12 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_13 md13 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw13 ml 0 md13 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_14 md14 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw14 ml 0 md14 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_15 md15 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw15 ml 0 md15 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_16 md16 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw16 ml 0 md16 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_17 md17 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw17 ml 0 md17 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* the dummy comparator's tail (strobe_gen MTAIL): source at VDD, drain td behind its switch
* (MTSW, W=2 L=0.15, gate MLRST at 0 = on) onto the pair's common source
xmt td vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xtsw tl 0 td vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* the VBP wire along the sense column: the array level's estimate (a wire, not a device)
cvbp vbp 0 10f

.control
set num_threads=1
op
* the operating point the loop is linearised at; tools/loop_gain.py checks that the window is open
let op_win_v = v(xb.win)
let op_win2_v = v(xb.win2)
let op_srv_v = v(xb.srv)
let op_bst_v = v(xb.bst)
let op_vbp_v = v(vbp)
let op_i1_ua = i(vm1)*1e6
print op_win_v op_win2_v op_srv_v op_bst_v op_vbp_v op_i1_ua
ac dec 100 1k 100g
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(dg) v(mdg) i(vprb)
.endc
.end
