* model block bench "search": the transistor search that the model is compared with. The compare-only
* core (the search path whole, the table tied to the rails) runs the search_delay bench's stimulus
* (benches/search_delay.stim, tools/benchstim.py) at the corner's own supply: from a state cut in segment 1,
* a full match of word 0, a single mismatch of word 0 at bit 0, and a cut again; KEY 0.5 ns before CLK.
* Figures: per search (cycles 2, 3, 4), searchline edge to all outputs valid as search_delay takes it, and
* every search cycle's supply energy from 1 ns before its CLK rise to 1 ns before the next.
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
.save v(vdd) i(vdd) v(valid) v(match0) v(xcore.sl15) v(xcore.sl0) v(xcore.eval) v(xcore.stop) v(xcore.strobe) v(clk)
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
meas tran sl2 when v(xcore.sl15)=$&half cross=1 from=65n to=72n
meas tran va2 when v(valid)=$&half rise=1 from=70n to=95n
meas tran m2 when v(match0)=$&half rise=1 from=70n to=95n
meas tran sl3 when v(xcore.sl0)=$&half cross=1 from=90n to=97n
meas tran va3 when v(valid)=$&half rise=1 from=95n to=120n
meas tran m3 when v(match0)=$&half fall=1 from=95n to=120n
meas tran sl4 when v(xcore.sl15)=$&half cross=1 from=115n to=122n
meas tran va4 when v(valid)=$&half rise=1 from=120n to=145n
* the search at 70 ns, event by event (for the model's report)
meas tran tc2 when v(clk)=$&half rise=1 from=69n to=72n
meas tran te2 when v(xcore.eval)=$&half rise=1 from=69n to=95n
meas tran tp2 when v(xcore.stop)=$&half rise=1 from=69n to=95n
meas tran tr2 when v(xcore.strobe)=$&half rise=1 from=69n to=95n
* energy of each search cycle, from 1 ns before its CLK rise to 1 ns before the next
meas tran e1 integ i(vdd) from=44n to=69n
meas tran e2 integ i(vdd) from=69n to=94n
meas tran e3 integ i(vdd) from=94n to=119n
meas tran e4 integ i(vdd) from=119n to=144n
* the later of two times is (a + b + |a - b|) / 2
let s_delay2_ns = ((va2 + m2 + abs(va2 - m2)) / 2 - sl2) * 1e9
let s_delay3_ns = ((va3 + m3 + abs(va3 - m3)) / 2 - sl3) * 1e9
let s_delay4_ns = (va4 - sl4) * 1e9
let s_clk_eval_ns = (te2 - tc2) * 1e9
let s_eval_stop_ns = (tp2 - te2) * 1e9
let s_stop_strobe_ns = (tr2 - tp2) * 1e9
let s_strobe_valid_ns = (va2 - tr2) * 1e9
let s_sl_clk_ns = (tc2 - sl2) * 1e9
let s_e1_pj = -e1 * v(vdd)[0] * 1e12
let s_e2_pj = -e2 * v(vdd)[0] * 1e12
let s_e3_pj = -e3 * v(vdd)[0] * 1e12
let s_e4_pj = -e4 * v(vdd)[0] * 1e12
print s_delay2_ns s_delay3_ns s_delay4_ns s_clk_eval_ns s_eval_stop_ns s_stop_strobe_ns s_strobe_valid_ns s_sl_clk_ns
print s_e1_pj s_e2_pj s_e3_pj s_e4_pj
.endc
.end
