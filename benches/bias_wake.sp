* bias_wake: bias_mirror release from power-down with the macro's VBP load (17 M1 + 17 tails)
* stimulus: PD low (settle), high (standby, bench bias gated off), low at t_rel (release, bias on)
* load: 17 M1 (W=4 L=0.5 nf=4) behind their on switches into a 0.3 V match line, 17 tails (W=2 L=0.5 nf=2)
*       behind their switches into 1.0 V; one of each measured through a 0 V source
* measure: wake_bias_ns, i1_ua, itail_ua, standby_bias_ua

.param t_pd=20n t_rel=120n t_end=320n

* supplies: the block's own VDD through a 0 V source, the loads straight from vdd
vdd vdd 0 {vdd}
vblk vdd vddb 0
xb vddb 0 ibias vref pd vbp bias_mirror

* PD at a clock fall: 0 (settle), 1 (standby), 0 (release at t_rel); 200 ohm, 100 ps edges
vpd pds 0 pwl(0 0 {t_pd} 0 {t_pd+100p} {vdd} {t_rel} {vdd} {t_rel+100p} 0)
rpd pds pd 200

* bench bias: 4 uA out of IBIAS through a real switch, gated off by the same edges (on while PD=0)
vbg bgs 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+100p} 0 {t_rel} 0 {t_rel+100p} {vdd})
rbg bgs bg 200
xsb ibias bg nsb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 uA sink with ~0.1 V of compliance: its node rests at 0 V while the switch is open
bib nsb 0 i = 4u*tanh(v(nsb)/0.05)

* VREF: 0.1 V through 2 kOhm
vrs vrs 0 0.1
rref vrs vref 2k

* match-line and tail drain levels; one M1 and one tail measured
vml ml 0 0.3
vtl tl 0 1.0
vm1 d1 ml 0
vmt dt1 tl 0

* 17 M1 charging sources, each behind its on switch (W=2 L=0.15, gate 0)
xsm1 sm1 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_1 d1 vbp sm1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm2 sm2 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_2 ml vbp sm2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm3 sm3 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_3 ml vbp sm3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm4 sm4 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_4 ml vbp sm4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm5 sm5 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_5 ml vbp sm5 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm6 sm6 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_6 ml vbp sm6 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm7 sm7 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_7 ml vbp sm7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm8 sm8 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_8 ml vbp sm8 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm9 sm9 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_9 ml vbp sm9 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm10 sm10 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_10 ml vbp sm10 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm11 sm11 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_11 ml vbp sm11 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm12 sm12 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_12 ml vbp sm12 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm13 sm13 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_13 ml vbp sm13 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm14 sm14 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_14 ml vbp sm14 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm15 sm15 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_15 ml vbp sm15 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm16 sm16 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_16 ml vbp sm16 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsm17 sm17 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_17 ml vbp sm17 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* 17 amplifier tails, each behind its on switch
xst1 st1 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_1 dt1 vbp st1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst2 st2 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_2 tl vbp st2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst3 st3 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_3 tl vbp st3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst4 st4 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_4 tl vbp st4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst5 st5 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_5 tl vbp st5 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst6 st6 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_6 tl vbp st6 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst7 st7 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_7 tl vbp st7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst8 st8 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_8 tl vbp st8 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst9 st9 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_9 tl vbp st9 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst10 st10 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_10 tl vbp st10 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst11 st11 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_11 tl vbp st11 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst12 st12 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_12 tl vbp st12 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst13 st13 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_13 tl vbp st13 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst14 st14 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_14 tl vbp st14 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst15 st15 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_15 tl vbp st15 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst16 st16 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_16 tl vbp st16 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xst17 st17 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_17 tl vbp st17 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

.control
set num_threads=1
tran 20p 320n
let ok = 1
let vh = 0.5*v(vdd)[0]
* release instant: PD's falling 50% crossing (the last one)
let trel = -1
meas tran trel when v(pd)=$&vh fall=last
if trel < 0
  echo "error: no PD release edge"
  let ok = 0
end
* final values (at the end of the run)
let i1f = -1
let itf = -1
meas tran i1f find i(vm1) at=319.9n
meas tran itf find i(vmt) at=319.9n
if i1f <= 0
  echo "error: no final M1 current"
  let ok = 0
end
if itf <= 0
  echo "error: no final tail current"
  let ok = 0
end
* last exits of the +-2% band after release: the lower edge is always crossed (M1 starts off)
let ilo = 0.98*i1f
let ihi = 1.02*i1f
let tlo = -1
let thi = -1
meas tran tlo when i(vm1)=$&ilo cross=last
meas tran thi when i(vm1)=$&ihi cross=last
if tlo < trel
  echo "error: M1 current never enters the 2% band after release"
  let ok = 0
end
if thi < trel
  let thi = trel
end
let tset = tlo
if thi > tlo
  let tset = thi
end
* standby: the block's own supply current, last 20 ns of PD=1
let istb = -1
meas tran istb avg i(vblk) from=100n to=120n
if ok > 0
  let wake_bias_ns = (tset - trel)*1e9
  let i1_ua = i1f*1e6
  let itail_ua = itf*1e6
  let standby_bias_ua = istb*1e6
  print wake_bias_ns i1_ua itail_ua standby_bias_ua
else
  echo "error: bias_wake measurements failed"
end
.endc
.end
