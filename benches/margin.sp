* margin: second-segment amplifier input at the strobe, full match minus single second-segment mismatch,
* in the same sample (one mismatch draw per run), compare-only core. Every word survives segment 1 for both
* keys, so all 17 amplifiers switch on VREF together (design review R5). Cycle 0: word 0 full match; cycle 1:
* word 0 single mismatch at bit 0. The latched MATCH0 must read 1 then 0 (and VALID 1), else delta_mv is
* printed as 0 (a failing figure); errors counts every wrong MATCH bit of both searches.
.include $ROOT/spice/tcam_word_cmp.spice
.include $ROOT/spice/tcam_dummy_word.spice
.include $ROOT/spice/tcam_array_cmp.spice
.include $ROOT/spice/tcam_core_cmp.spice

* ---- stimulus: supply, clock and inputs (200 ohm, 100 ps edges; tools/benchstim.py), bias and reference
vdd vdd 0 {vdd}
vload vload 0 {vdd}
.include $ROOT/benches/margin.stim
* VREF from the chip's reference, 0.2 V through 2 kOhm (vref_v: other levels for the datasheet's VREF range)
.param vref_v=0.2
vref vref_s 0 {vref_v}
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
.tran 0.5n 70n
.save v(vdd) v(valid) v(xcore.strobe) v(xcore.xarr.xw0.ml1) v(xcore.xarr.xdw.dml1) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xcore.xarr.xw0.ml2)
.control
set num_threads=1
run
let vv = v(vdd)[0]
let half = 0.5 * vv
meas tran v2m find v(xcore.xarr.xw0.ml2) when v(xcore.strobe)=$&half rise=1 from=20n to=45n
meas tran v2s find v(xcore.xarr.xw0.ml2) when v(xcore.strobe)=$&half rise=1 from=45n to=70n
meas tran m1 find v(match0) at=44.7n
meas tran m2 find v(match0) at=69.7n
meas tran q1 find v(valid) at=44.7n
meas tran q2 find v(valid) at=69.7n
let delta_mv = (v2m - v2s) * 1000
if (m1 < 0.7*vv) | (m2 > 0.3*vv) | (q1 < 0.7*vv) | (q2 < 0.7*vv)
  echo "margin: a latched decision of word 0 is wrong, so delta_mv is printed as 0"
  let delta_mv = 0
end
let ml2_match_mv = v2m * 1000
let ml2_mismatch_mv = v2s * 1000
print delta_mv ml2_match_mv ml2_mismatch_mv
set wr_singlescale
set wr_vecnames
wrdata margin.dat v(vdd) v(valid) v(xcore.strobe) v(xcore.xarr.xw0.ml1) v(xcore.xarr.xw0.ml2) v(xcore.xarr.xdw.dml1) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.endc
.end
