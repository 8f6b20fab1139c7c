* sense_path: one word's drawn sense path raced against the drawn dummy sensor (signoff/sense_path.toml).
* Word 0 (16 compare stacks, mlsa1, mlsa2) and the dummy word (16 all-X stacks, dummy_sense, its mlsa2), with
* the macro's own search front (input latches, clk_gate, the 16 searchline drivers, sl_replica), strobe_gen
* and bias_mirror; the other 15 words are the gate load they put on the searchlines and the sense column
* (spice/tcam_array_one.spice), so their amplifiers do not kick VREF here (the macro's margin bench keeps
* that). The stimulus is the margin bench's: cycle 0 word 0 full match, cycle 1 word 0 single mismatch at
* bit 0. figure delta_mv: ML2 at the strobe, match minus mismatch, printed as 0 (failing) if a latched
* decision is wrong; errors: wrong latched MATCH0 or VALID at the two cycles' ends.
.include $ROOT/spice/tcam_word_cmp.spice
.include $ROOT/spice/tcam_dummy_word.spice
.include $ROOT/spice/tcam_array_one.spice
.include $ROOT/spice/tcam_core_cmp.spice

* ---- stimulus: supply, clock and inputs (200 ohm, 100 ps edges; tools/benchstim.py), bias and reference
vdd vdd 0 {vdd}
vload vload 0 {vdd}
.include $ROOT/benches/margin.stim
* VREF from the chip's reference, 0.2 V through 2 kOhm
vref vref_s 0 0.2
rref vref_s vref 2k

* ---- the macro's search path, one word in its array
xcore vdd 0 clk search we waddr3 waddr2 waddr1 waddr0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4
+ wd3 wd2 wd1 wd0 wx15 wx14 wx13 wx12 wx11 wx10 wx9 wx8 wx7 wx6 wx5 wx4 wx3 wx2 wx1 wx0 key15 key14 key13
+ key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0 kmask15 kmask14 kmask13 kmask12 kmask11
+ kmask10 kmask9 kmask8 kmask7 kmask6 kmask5 kmask4 kmask3 kmask2 kmask1 kmask0 match15 match14 match13
+ match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0 valid ibias
+ vref pd tcam_core

* ---- load: MATCH0 and VALID each drive a kit-sized inverter (inv_1 devices, on its own supply) and 10 fF
xlnmatch0 lomatch0 match0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpmatch0 lomatch0 match0 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmatch0 match0 0 10f
xlnvalid lovalid valid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpvalid lovalid valid vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clvalid valid 0 10f

* ---- measure
.tran 0.5n 70n
.save v(vdd) v(valid) v(match0) v(xcore.strobe) v(xcore.xarr.xw0.ml1) v(xcore.xarr.xw0.ml2) v(xcore.xarr.xdw.dml1)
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
let errors = (m1 lt 0.7*vv) + (m2 gt 0.3*vv) + (q1 lt 0.7*vv) + (q2 lt 0.7*vv)
let delta_mv = (v2m - v2s) * 1000
if errors > 0
  echo "sense_path: a latched decision of word 0 is wrong, so delta_mv is printed as 0"
  let delta_mv = 0
end
let ml2_match_mv = v2m * 1000
let ml2_mismatch_mv = v2s * 1000
print delta_mv ml2_match_mv ml2_mismatch_mv errors
set wr_singlescale
set wr_vecnames
wrdata sense_path.dat v(vdd) v(valid) v(xcore.strobe) v(xcore.xarr.xw0.ml1) v(xcore.xarr.xw0.ml2) v(xcore.xarr.xdw.dml1) v(match0)
.endc
.end
