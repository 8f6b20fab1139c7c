* bias_wake: bias_mirror woken from power-down with the macro's real VBP load
* stimulus: PD low (settle, bias on), high (standby, bench bias gated off), low at t_rel (release, bias on)
* load:     17 M1 (W=4 L=0.5 nf=4) behind their on word switches into a 0.3 V match line (mid-swing);
*           17 amplifier tails (W=2 L=0.5 nf=2) behind their on switches into 1.0 V; one of each measured
* measure:  wake_bias_ns, i1_ua, itail_ua, standby_bias_ua (see the .control block)

* timeline (the .control block repeats these numbers)
.param t_pd=20n t_rel=120n

* supplies: the block's own VDD through a 0 V source; the loads straight from vdd
vdd vdd 0 {vdd}
vblk vdd vddb 0
xb vddb 0 ibias vref pd vbp bias_mirror

* PD changes at a clock fall: 0 (settle), 1 (standby), 0 (release at t_rel); 200 ohm, 100 ps edges
vpd pds 0 pwl(0 0 {t_pd} 0 {t_pd+100p} {vdd} {t_rel} {vdd} {t_rel+100p} 0)
rpd pds pd 200

* bench bias: 4 uA out of IBIAS through a real switch, gated by the same edges (on while PD=0);
* the sink has ~0.1 V of compliance, so its node rests at 0 V while the switch is open
vbg bgs 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+100p} 0 {t_rel} 0 {t_rel+100p} {vdd})
rbg bgs bg 200
xsb ibias bg nsb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bib nsb 0 i = 4u*tanh(v(nsb)/0.05)

* VREF: 0.1 V through 2 kOhm
vrs vrs 0 0.1
rref vrs vref 2k

* match-line and tail drain levels; M1 no. 1 and tail no. 1 measured through 0 V sources
vml ml 0 0.3
vtl tl 0 1.0
vm1 d1 ml 0
vmt dt1 tl 0

* 17 M1 charging sources, each behind its word switch (W=2 L=0.15, gate at 0 = on)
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

* 17 amplifier tails, each behind its switch (on)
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
* timeline, as in .param: PD rises at 20 ns, falls at 120 ns; standby averaged over its last 20 ns
let t_stb_from = 100e-9
let t_stb_to = 120e-9
let ok = 1
* release instant: PD's last falling crossing of VDD/2
let vhalf = 0.5*v(vdd)[0]
let trel = -1
meas tran trel when v(pd)=$&vhalf fall=last
if trel < 0
  echo "error: no PD release edge"
  let ok = 0
end
* final values: the last point of the run
let npt = length(time)
let i1f = i(vm1)[npt-1]
let itf = i(vmt)[npt-1]
* a mirror that is not biased (below 1 uA; 16 uA expected) has no settling time to report
if i1f < 1e-6
  echo "error: M1 current at the end of the run is below 1 uA"
  let ok = 0
end
if itf < 0.5e-6
  echo "error: tail current at the end of the run is below 0.5 uA"
  let ok = 0
end
* last exits of the +-2% band: M1 starts from off after release, so the lower edge is always crossed;
* the upper edge only if the current overshoots (then its last crossing counts)
let ilo = 0.98*i1f
let ihi = 1.02*i1f
let tlo = -1
let thi = -1
meas tran tlo when i(vm1)=$&ilo cross=last
meas tran thi when i(vm1)=$&ihi cross=last
if tlo < trel
  echo "error: M1 current does not cross into the 2% band after release"
  let ok = 0
end
if thi < trel
  let thi = trel
end
let tset = tlo
if thi > tlo
  let tset = thi
end
* standby: the block's own supply current
let istb = -1
meas tran istb avg i(vblk) from=$&t_stb_from to=$&t_stb_to
if istb = -1
  echo "error: no standby current"
  let ok = 0
end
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
