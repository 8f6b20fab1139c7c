* standby: the whole macro with its sleep-and-wake sequencer writes the table of tools/pattern.py; SLEEP rises
* in the cycle of the last write, so the sequencer takes the write and raises PD at its CLK fall (432.5 ns,
* design review R6), holds power-down for 8 cycles with CLK still running at 40 MHz and the bias current gated
* off (design review R8), and releases it when SLEEP falls; READY rises one cycle later and the four searches
* after it must find the table: retention_errors counts wrong MATCH bits of those searches
* (tools/match_post.py). standby_ua is the mean supply current over the last four power-down cycles (520 to
* 620 ns), taken from the transient (kit notes: not from .op). The measured supply feeds the core, the
* sequencer's routed gates on the kit's cells (its own clock stopped in sleep) and the kit inverter that
* drives the CLK pin (design review F5).
.include $ROOT/spice/tcam_word.spice
.include $ROOT/spice/tcam_dummy_word.spice
.include $ROOT/spice/tcam_array.spice
.include $ROOT/spice/tcam_core.spice
* the sequencer's routed gate netlist (make seq-gates), on the kit's standard cells
.include $ROOT/spice/sequencer_gates.spice

* ---- stimulus: supply, clock and inputs (200 ohm, 100 ps edges; tools/benchstim.py), the bias
* current (gated off by the chip while PD is high) and the reference
vdd vdd 0 {vdd}
vload vload 0 {vdd}
.include $ROOT/benches/standby.stim
* The stimulus's WE and SEARCH are the chip's requests to the sequencer; its PD level is not used (the
* sequencer drives PD). SLEEP changes 0.2 ns after a CLK rise, as the other inputs do: it rises with the
* last write's inputs (taken at 420 ns) and falls at 620.2 ns, after the measured window.
vsleep sleep_src 0 PWL(0 0 395.2n 0 395.3n {vdd} 620.2n {vdd} 620.3n 0)
rsleep sleep_src sleep 200
* reset released before the first CLK edge
vrstn rstn_src 0 PWL(0 0 5n 0 5.1n {vdd})
rrstn rstn_src rst_n 200
* CLK: the bench's clock through 200 ohm into a kit inverter on the bench's supply, then a kit inverter on
* the measured supply, which charges the CLK pins of the core and the sequencer (design review F5)
xclki clk 0 0 vload vload clkb sky130_fd_sc_hd__inv_2
xclkd clkb 0 0 vdd vdd clk_pin sky130_fd_sc_hd__inv_2
* VREF from the chip's reference, 0.2 V through 2 kOhm
vref vref_s 0 0.2
rref vref_s vref 2k

* ---- the macro: the sequencer gates WE and SEARCH with READY and drives PD
xseq vdd 0 clk_pin pd_core ready rst_n search_core sleep search we_core we sequencer
xcore vdd 0 clk_pin search_core we_core waddr3 waddr2 waddr1 waddr0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4
+ wd3 wd2 wd1 wd0 wx15 wx14 wx13 wx12 wx11 wx10 wx9 wx8 wx7 wx6 wx5 wx4 wx3 wx2 wx1 wx0 key15 key14 key13
+ key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0 kmask15 kmask14 kmask13 kmask12 kmask11
+ kmask10 kmask9 kmask8 kmask7 kmask6 kmask5 kmask4 kmask3 kmask2 kmask1 kmask0 match15 match14 match13
+ match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0 valid ibias
+ vref pd_core tcam_core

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
xlnready loready ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpready loready ready vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clready ready 0 10f

* ---- measure
.tran 2n 795n
.save v(vdd) i(vdd) v(pd_core) v(ready) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.control
set num_threads=1
run
meas tran istb avg i(vdd) from=520n to=620n
let standby_ua = -istb * 1e6
print standby_ua
* the sequencer's PD and READY edges, for the record (PD rise expected at 432.5 ns, release at 657.5 ns,
* READY at 682.5 ns)
let half = 0.5 * v(vdd)[0]
meas tran pd_rise when v(pd_core)=$&half rise=1
meas tran pd_fall when v(pd_core)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=2
let pd_rise_ns = pd_rise * 1e9
let pd_fall_ns = pd_fall * 1e9
let ready_rise_ns = ready_rise * 1e9
print pd_rise_ns pd_fall_ns ready_rise_ns
set wr_singlescale
set wr_vecnames
wrdata standby.dat v(vdd) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
.endc
.end
