* search_delay: searchline edge to all outputs valid, compare-only core (the search path whole, the table
* tied to the rails, no write path). KEY and KMASK change 0.5 ns before each CLK rise (the datasheet's setup),
* so the searchline edge measured from is the latest the datasheet allows. Cycles (tools/benchstim.py):
* 2: cut in segment 1 -> word 0 full match (every line moves); 3: -> word 0 single mismatch at bit 0 (only
* line 0 moves); 4: -> cut again. delay = VALID or MATCH0 (whichever is later) minus the first moving line.
* A delay counts only on right outputs: where word 0's MATCH or VALID is wrong at the end of a measured
* cycle, the outputs were not valid within that 25 ns cycle, and delay_ns is printed as 25 (a lower bound).
* For the datasheet (no row): clk_match_ns, CLK pin's rise to MATCH0's move (its rise in cycle 2, its fall in
* cycle 3), and clk_valid_ns, CLK pin's rise to VALID's rise (cycles 2, 3, 4), each the latest, all at 50 %.
.include $ROOT/spice/tcam_word_cmp.spice
.include $ROOT/spice/tcam_dummy_word.spice
.include $ROOT/spice/tcam_array_cmp.spice
.include $ROOT/spice/tcam_core_cmp.spice

* ---- stimulus: supply, clock and inputs (200 ohm, 100 ps edges; tools/benchstim.py), bias and reference
vdd vdd 0 {vdd}
vload vload 0 {vdd}
.include $ROOT/benches/search_delay.stim
* VREF from the chip's reference, 0.2 V through 2 kOhm
vref vref_s 0 0.2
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

* ---- measure (cycle k starts at 20 + 25 k ns)
.tran 0.5n 145n
.save v(vdd) v(clk) v(valid) v(match0) v(xcore.sl15) v(xcore.sl0)
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
let hi = 0.7 * v(vdd)[0]
let lo = 0.3 * v(vdd)[0]
* the decisions at each measured cycle's end: 2 word 0 matches, 3 and 4 it does not; VALID high in all three
meas tran q2 find v(valid) at=94.7n
meas tran x2 find v(match0) at=94.7n
meas tran q3 find v(valid) at=119.7n
meas tran x3 find v(match0) at=119.7n
meas tran q4 find v(valid) at=144.7n
meas tran x4 find v(match0) at=144.7n
if (q2 < hi) | (x2 < hi) | (q3 < hi) | (x3 > lo) | (q4 < hi) | (x4 > lo)
  echo "search_delay: word 0's MATCH or VALID is wrong at a measured cycle's end, so delay_ns is printed as 25"
  let delay_ns = 25
  print delay_ns
else
  meas tran sl2 when v(xcore.sl15)=$&half cross=1 from=65n to=72n
  meas tran va2 when v(valid)=$&half rise=1 from=70n to=95n
  meas tran m2 when v(match0)=$&half rise=1 from=70n to=95n
  meas tran sl3 when v(xcore.sl0)=$&half cross=1 from=90n to=97n
  meas tran va3 when v(valid)=$&half rise=1 from=95n to=120n
  meas tran m3 when v(match0)=$&half fall=1 from=95n to=120n
  meas tran sl4 when v(xcore.sl15)=$&half cross=1 from=115n to=122n
  meas tran va4 when v(valid)=$&half rise=1 from=120n to=145n
* the later of two times is (a + b + |a - b|) / 2
  let d2 = (va2 + m2 + abs(va2 - m2)) / 2 - sl2
  let d3 = (va3 + m3 + abs(va3 - m3)) / 2 - sl3
  let d4 = va4 - sl4
  let d23 = (d2 + d3 + abs(d2 - d3)) / 2
  let delay_ns = (d23 + d4 + abs(d23 - d4)) / 2 * 1e9
  meas tran c2 when v(clk)=$&half rise=1 from=69.5n to=71n
  meas tran c3 when v(clk)=$&half rise=1 from=94.5n to=96n
  meas tran c4 when v(clk)=$&half rise=1 from=119.5n to=121n
  let cm2 = m2 - c2
  let cm3 = m3 - c3
  let clk_match_ns = (cm2 + cm3 + abs(cm2 - cm3)) / 2 * 1e9
  let cv2 = va2 - c2
  let cv3 = va3 - c3
  let cv4 = va4 - c4
  let cv23 = (cv2 + cv3 + abs(cv2 - cv3)) / 2
  let clk_valid_ns = (cv23 + cv4 + abs(cv23 - cv4)) / 2 * 1e9
  print delay_ns clk_match_ns clk_valid_ns
end
.endc
.end
