* pd_out: the outputs in power-down, and the order of PD, the bias current and VREF around it (no row;
* datasheet), compare-only core. Cycle 0 searches (word 0 full match: MATCH = 0x2499); cycles 1 to 5 ask
* nothing; from cycle 6 (170 ns) a search every cycle (tools/benchstim.py, benches/pd_out.expect). CLK runs
* throughout. PD rises at t_pd_on (by default the CLK fall of the search, 32.5 ns, as the sequencer may) and
* falls at t_pd_off (the fall of cycle 5, 157.5 ns: the first search 12.5 ns after the release). The bench's
* bias reference is gated off from t_bias_off to t_bias_on (by default PD's edges); VREF steps from 0.2 V to
* vref_pd at t_vref_off and back at t_vref_on (by default it stays at 0.2 V).
* Prints: vibias_v, the IBIAS pin at 31 ns (bias flowing, the search decided); match_pre and valid_pre at
* 32 ns (before PD); match_pd_mid, valid_pd_mid at 107 ns and match_pd_end, valid_pd_end at 157 ns (in
* power-down): MATCH as a number (bit i is word i), VALID as 1 above 0.7 VDD, 0 below 0.3 VDD, 0.5 between;
* errors (tools/match_post.py pd_out): wrong bits of every search, cycle 0 and 6 to 11.
.include $ROOT/spice/tcam_word_cmp.spice
.include $ROOT/spice/tcam_dummy_word.spice
.include $ROOT/spice/tcam_array_cmp.spice
.include $ROOT/spice/tcam_core_cmp.spice

* ---- stimulus: supply, clock and inputs (200 ohm, 100 ps edges; tools/benchstim.py), bias and reference
vdd vdd 0 {vdd}
vload vload 0 {vdd}
.include $ROOT/benches/pd_out.stim
* PD, 200 ohm and 100 ps edges as every input; the bias gate. early = 1 moves PD's rise to the fall of cycle 1
* (57.5 ns) and the bias cut to 47 ns, 10.5 ns before it, in a cycle that asks nothing
.param t_pd_on=32.5n t_pd_off=157.5n t_bias_off=32.5n t_bias_on=157.5n early=0
Vpd pd_src 0 PWL(0 0 {t_pd_on+early*25n} 0 {t_pd_on+early*25n+0.1n} {vdd} {t_pd_off} {vdd} {t_pd_off+0.1n} 0)
Rpd pd_src pd 200
Vbon ibias_on 0 PWL(0 1 {t_bias_off+early*14.5n} 1 {t_bias_off+early*14.5n+0.1n} 0 {t_bias_on} 0 {t_bias_on+0.1n} 1)
* VREF from the chip's reference through 2 kOhm, 1 ns edges
.param vref_pd=0.2 t_vref_off=32.5n t_vref_on=157.5n
vref vref_s 0 PWL(0 0.2 {t_vref_off} 0.2 {t_vref_off+1n} {vref_pd} {t_vref_on} {vref_pd} {t_vref_on+1n} 0.2)
rref vref_s vref 2k

* ---- the macro
xcore vdd 0 clk search we waddr3 waddr2 waddr1 waddr0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4
+ wd3 wd2 wd1 wd0 wx15 wx14 wx13 wx12 wx11 wx10 wx9 wx8 wx7 wx6 wx5 wx4 wx3 wx2 wx1 wx0 key15 key14 key13
+ key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0 kmask15 kmask14 kmask13 kmask12 kmask11
+ kmask10 kmask9 kmask8 kmask7 kmask6 kmask5 kmask4 kmask3 kmask2 kmask1 kmask0 match15 match14 match13
+ match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0 valid ibias
+ vref pd tcam_core

* ---- load: each output drives a kit-sized inverter (inv_1 devices, on its own supply) and 10 fF of wire
xlnmatch0 lomatch0 match0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch0 lomatch0 match0 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch0 match0 0 10f
xlnmatch1 lomatch1 match1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch1 lomatch1 match1 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch1 match1 0 10f
xlnmatch2 lomatch2 match2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch2 lomatch2 match2 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch2 match2 0 10f
xlnmatch3 lomatch3 match3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch3 lomatch3 match3 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch3 match3 0 10f
xlnmatch4 lomatch4 match4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch4 lomatch4 match4 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch4 match4 0 10f
xlnmatch5 lomatch5 match5 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch5 lomatch5 match5 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch5 match5 0 10f
xlnmatch6 lomatch6 match6 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch6 lomatch6 match6 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch6 match6 0 10f
xlnmatch7 lomatch7 match7 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch7 lomatch7 match7 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch7 match7 0 10f
xlnmatch8 lomatch8 match8 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch8 lomatch8 match8 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch8 match8 0 10f
xlnmatch9 lomatch9 match9 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch9 lomatch9 match9 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch9 match9 0 10f
xlnmatch10 lomatch10 match10 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch10 lomatch10 match10 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch10 match10 0 10f
xlnmatch11 lomatch11 match11 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch11 lomatch11 match11 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch11 match11 0 10f
xlnmatch12 lomatch12 match12 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch12 lomatch12 match12 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch12 match12 0 10f
xlnmatch13 lomatch13 match13 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch13 lomatch13 match13 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch13 match13 0 10f
xlnmatch14 lomatch14 match14 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch14 lomatch14 match14 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch14 match14 0 10f
xlnmatch15 lomatch15 match15 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch15 lomatch15 match15 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch15 match15 0 10f
xlnvalid lovalid valid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpvalid lovalid valid vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clvalid valid 0 10f

* ---- measure
.tran 1n 320n
.save v(vdd) v(pd) v(ibias) v(vref) v(xcore.vbp) v(xcore.strobe) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.control
set num_threads=1
run
let vv = v(vdd)[0]
let half = 0.5 * vv
meas tran vib find v(ibias) at=31n
let vibias_v = vib
* MATCH as a number and VALID as a level at three instants: before PD, in it, at its end
meas tran q_pre find v(valid) at=32n
meas tran q_mid find v(valid) at=107n
meas tran q_end find v(valid) at=157n
let valid_pre = (q_pre gt 0.7 * vv) + 0.5 * (q_pre ge 0.3 * vv) * (q_pre le 0.7 * vv)
let valid_pd_mid = (q_mid gt 0.7 * vv) + 0.5 * (q_mid ge 0.3 * vv) * (q_mid le 0.7 * vv)
let valid_pd_end = (q_end gt 0.7 * vv) + 0.5 * (q_end ge 0.3 * vv) * (q_end le 0.7 * vv)
let match_pre = 0
let match_pd_mid = 0
let match_pd_end = 0
let w = 1
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran b0 find v(match$i) at=32n
  meas tran b1 find v(match$i) at=107n
  meas tran b2 find v(match$i) at=157n
  let match_pre = match_pre + w * (b0 gt half)
  let match_pd_mid = match_pd_mid + w * (b1 gt half)
  let match_pd_end = match_pd_end + w * (b2 gt half)
  let w = 2 * w
end
print vibias_v match_pre valid_pre match_pd_mid valid_pd_mid match_pd_end valid_pd_end
set wr_singlescale
set wr_vecnames
wrdata pd_out.dat v(vdd) v(pd) v(ibias) v(vref) v(xcore.vbp) v(xcore.strobe) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.endc
.end
