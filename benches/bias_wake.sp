* bias_wake: bias_mirror woken from power-down with the macro's real VBP load
* stimulus: PD low (settle, bias on), high (standby, bench bias gated off), low at t_rel (release, bias on)
* load:     what VBP drives in the core (design review, F7): the 16 words' first-segment charge
*           sources (mlsa1 M1, W=4 L=0.5 nf=4) and the dummy word's (dummy_sense M1, the same),
*           each with its drain behind its W=1 L=0.15 charge switch (on: CHGB low) into a 0.3 V
*           match line (mid-swing); the dummy comparator's tail in strobe_gen (W=4 L=0.5 nf=4,
*           drain behind its W=2 L=0.15 switch, on: MLRST low) into a 1.0 V common source; and
*           the VBP wire, 10 fF (the estimate of the array level). About 36 um2 of gate.
*           Charge source no. 1 and the tail are measured through 0 V sources.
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

* VREF: 0.2 V through 2 kOhm
vrs vrs 0 0.2
rref vrs vref 2k

* match-line and tail common-source levels; charge source no. 1 and the tail measured through 0 V sources
vml ml 0 0.3
vtl tl 0 1.0
vm1 d1 ml 0
vmt dt1 tl 0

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
xtsw dt1 0 td vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* the VBP wire along the sense column: the array level's estimate (a wire, not a device)
cvbp vbp 0 10f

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
