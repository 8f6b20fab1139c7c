* model block bench "word": a word's first segment charged by its own source until the race ends, its
* sense (mlsa1), the share into the second segment and the second-segment latch (mlsa2); three words of
* the compare-only level (spice/tcam_word_cmp.spice), each on its own supply:
*   m  every digit matches the key              (ML1 charges, MLSO sets, ML1 shares into ML2, MATCH = 1)
*   s  a single mismatch at bit 0 (segment 2)   (ML2 rises while the source drives, then decays)
*   c  a single mismatch at bit 15 (segment 1)  (ML1 held at I1 x R_stack, cut: MATCH = 0)
* The race's control nets come from the bench with the timing that the model bench measured on the dummy
* word at the same corner: CHGB low for t_chg, STROBE t_str after CHGB's rise. tools/model_bench.py sets
* both as .param before this deck (t_chg, t_str); the bench's own timeline starts at t_e.
* stimulus: the key (every bit 1, unmasked) on the searchlines, MLRST/RUN/CHGB/STROBE, 200 ohm, 100 ps edges
* load:     VBP from bias_mirror with the other 14 charge sources and the dummy comparator's tail on it (as
*           bias_wake loads it), CHGB on their switches; MATCH into a kit inverter and 10 fF, as search_delay
* measure:  see the .control block; every figure is printed as name = number
.include $ROOT/spice/tcam_word_cmp.spice
.param t_e=20n

* ---- supplies: each word on its own 0 V-sensed supply, the rest straight from vdd
vdd vdd 0 {vdd}
vwm vdd vdd_m 0
vws vdd vdd_s 0
vwc vdd vdd_c 0
vload vload 0 {vdd}

* ---- bias: the chip's generator sinks ibias (the datasheet's low end, as the search bench) from IBIAS
.param ibias=3.2u
bref 0 nref i = {ibias}
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsnk ibias nref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
xb vdd 0 ibias vref pd vbp bias_mirror
* VREF: 0.2 V through 2 kOhm
vrs vrs 0 0.2
rref vrs vref 2k

* ---- searchlines: the key all ones (SL high, SLB low); every word's digit 1 matches it
vslh slhs 0 {vdd}
rslh slhs slh 200
vsll slls 0 0
rsll slls sll 200

* ---- the race's control nets (strobe_gen's outputs in the macro), 200 ohm, 100 ps edges
vmlrst mlrsts 0 pwl(0 {vdd} {t_e} {vdd} {t_e+100p} 0 {t_e+t_chg+t_str+2n} 0 {t_e+t_chg+t_str+2.1n} {vdd})
rmlrst mlrsts mlrst 200
vrun runs 0 pwl(0 0 {t_e} 0 {t_e+100p} {vdd} {t_e+t_chg+t_str+2n} {vdd} {t_e+t_chg+t_str+2.1n} 0)
rrun runs run 200
vchgb chgbs 0 pwl(0 {vdd} {t_e} {vdd} {t_e+100p} 0 {t_e+t_chg} 0 {t_e+t_chg+100p} {vdd})
rchgb chgbs chgb 200
* STROBE: a first pulse while the words are held in reset (MLSO low) clears every MATCH, as a word cut in
* segment 1 is cleared; the second is the search's strobe
vstr strs 0 pwl(0 0 {t_e-10n} 0 {t_e-9.9n} {vdd} {t_e-8.9n} {vdd} {t_e-8.8n} 0 {t_e+t_chg+t_str} 0 {t_e+t_chg+t_str+100p} {vdd} {t_e+t_chg+t_str+1.5n} {vdd}
+ {t_e+t_chg+t_str+1.6n} 0)
rstr strs strobe 200

* ---- the three words (port order of tcam_word_cmp: SL15..0, SLB15..0, A15..0, B15..0, ...)
xwm vdd_m 0 slh slh slh slh slh slh slh slh slh slh slh slh slh slh slh slh
+ sll sll sll sll sll sll sll sll sll sll sll sll sll sll sll sll
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbp vref run mlrst chgb strobe match_m tcam_word_cmp
xws vdd_s 0 slh slh slh slh slh slh slh slh slh slh slh slh slh slh slh slh
+ sll sll sll sll sll sll sll sll sll sll sll sll sll sll sll sll
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+ vbp vref run mlrst chgb strobe match_s tcam_word_cmp
xwc vdd_c 0 slh slh slh slh slh slh slh slh slh slh slh slh slh slh slh slh
+ sll sll sll sll sll sll sll sll sll sll sll sll sll sll sll sll
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbp vref run mlrst chgb strobe match_c tcam_word_cmp

* ---- load: MATCH into a kit-sized inverter (inv_1 devices) and 10 fF of wire, as search_delay
xlnm lom match_m 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpm lom match_m vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clm match_m 0 10f
xlns los match_s 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlps los match_s vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cls match_s 0 10f
xlnc loc match_c 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpc loc match_c vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clc match_c 0 10f

* ---- load on VBP: the other 13 words' and the dummy's charge sources (mlsa1 M1 behind its switch, gate
* CHGB) into a 0.3 V match line, and the dummy comparator's tail (behind its switch, gate MLRST) into 1.0 V
vml ml 0 0.3
vtl tl 0 1.0
xm1_1 md1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw1 ml chgb md1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_2 md2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw2 ml chgb md2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_3 md3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw3 ml chgb md3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_4 md4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw4 ml chgb md4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_5 md5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw5 ml chgb md5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_6 md6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw6 ml chgb md6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_7 md7 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw7 ml chgb md7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_8 md8 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw8 ml chgb md8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_9 md9 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw9 ml chgb md9 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_10 md10 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw10 ml chgb md10 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_11 md11 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw11 ml chgb md11 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_12 md12 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw12 ml chgb md12 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_13 md13 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw13 ml chgb md13 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xm1_14 md14 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xsw14 ml chgb md14 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmt td vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xtsw tl mlrst td vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cvbp vbp 0 10f   $ the VBP wire along the sense column (the array level's estimate)

* ---- measure: times relative to CHGB's fall (the start of the race), voltages at named instants
.tran 10p {t_e+25n}
.save v(vdd) v(chgb) v(strobe) v(xwm.ml1) v(xwm.ml2) v(xwm.mlso) v(xws.ml2) v(xws.mlso) v(xwc.ml1) v(xwc.mlso)
+ v(match_m) v(match_s) v(match_c) i(vwm) i(vws) i(vwc)
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
let v1lo = 0.1
let v1hi = 0.3
let ew_from = 19n
let ew_to = 44n
meas tran tc0 when v(chgb)=$&half fall=1
meas tran tc1 when v(chgb)=$&half rise=1
meas tran ts when v(strobe)=$&half rise=2
* ML1 of the matching word: its slope I1/C1 before MLSO, and the sense threshold (ML1 as MLSO rises)
meas tran ta when v(xwm.ml1)=$&v1lo rise=1
meas tran tb when v(xwm.ml1)=$&v1hi rise=1
meas tran tso when v(xwm.mlso)=$&half rise=1
meas tran vth1 find v(xwm.ml1) at=$&tso
* the share: ML2 of the matching word once the source is off, just before the strobe
let tsh = ts - 50p
meas tran v2 find v(xwm.ml2) at=$&tsh
* the single segment-2 mismatch: ML2 at the end of the race and 0.5 ns later (its decay)
let td1 = tc1 + 100p
let td2 = tc1 + 600p
meas tran vs1 find v(xws.ml2) at=$&td1
meas tran vs2 find v(xws.ml2) at=$&td2
meas tran vss find v(xws.ml2) at=$&tsh
meas tran tsos when v(xws.mlso)=$&half rise=1
* the segment-1 cut: ML1 held by the mismatched stack at the end of the race
meas tran vmis1 find v(xwc.ml1) at=$&tc1
meas tran mlso_c max v(xwc.mlso) from=$&tc0 to=$&ts
* decisions, at the end
let tend = ts + 3n
meas tran match_m_v find v(match_m) at=$&tend
meas tran match_s_v find v(match_s) at=$&tend
meas tran match_c_v find v(match_c) at=$&tend
meas tran tmm when v(match_m)=$&half rise=1
* energy of each word's supply over the search (from 1 ns before the race to the end of the 25 ns cycle)
meas tran ewm integ i(vwm) from=$&ew_from to=$&ew_to
meas tran ews integ i(vws) from=$&ew_from to=$&ew_to
meas tran ewc integ i(vwc) from=$&ew_from to=$&ew_to
let w_s1_v_per_ns = (v1hi - v1lo) / (tb - ta) * 1e-9
let w_t01_ns = (ta - tc0) * 1e9 - v1lo / w_s1_v_per_ns
let w_vth1_v = vth1
let w_mlso_ns = (tso - tc0) * 1e9
let w_chg_ns = (tc1 - tc0) * 1e9
let w_str_ns = (ts - tc1) * 1e9
let w_v2_v = v2
let w_vmis1_v = vmis1
let w_mlso_cut_v = mlso_c
let w_vs_end_v = vs1
let w_vs_late_v = vs2
let w_vs_strobe_v = vss
let w_tau_ns = 0.5 / ln(vs1 / vs2)
let w_mlso_mis_ns = (tsos - tc0) * 1e9
let w_match_m_v = match_m_v
let w_match_s_v = match_s_v
let w_match_c_v = match_c_v
let w_dec_ns = (tmm - ts) * 1e9
let w_e_match_pj = ewm * v(vdd)[0] * 1e12
let w_e_mis2_pj = ews * v(vdd)[0] * 1e12
let w_e_cut_pj = ewc * v(vdd)[0] * 1e12
print w_s1_v_per_ns w_t01_ns w_vth1_v w_mlso_ns w_chg_ns w_str_ns w_v2_v w_vmis1_v w_mlso_cut_v
print w_vs_end_v w_vs_late_v w_vs_strobe_v w_tau_ns w_mlso_mis_ns w_match_m_v w_match_s_v w_match_c_v w_dec_ns
print w_e_match_pj w_e_mis2_pj w_e_cut_pj
.endc
.end
