* model block bench "dummy": the race's end and the strobe. The dummy word (spice/tcam_dummy_word.spice:
* 16 all-X cells, dummy_sense with its lead, the dummy's own mlsa2) charges DML1 until dummy_sense sets
* STOP; strobe_gen turns every charge source off (CHGB), compares the dummy's second segment with VREF,
* fires STROBE after its guard, and raises VALID once the dummy's latch has decided (DQ).
* stimulus: CLKC and EVAL as clk_gate and sl_replica give them, EVAL t_ce after CLKC (tools/model_bench.py
*           sets t_ce as .param before this deck, from the "front" bench at the same corner); the key all ones
*           on the dummy's searchlines; two search cycles of 25 ns, the second measured
* load:     the 16 words' sense (mlsa1 and mlsa2, each word cut in segment 1 by one conducting compare stack)
*           on CHGB, RUN, MLRST, STROBE and VBP; VALID into a kit inverter and 10 fF, as search_delay
* supplies: strobe_gen and the dummy word on vdd_d, the 16 words' sense on vdd_w, bias_mirror on vdd_b
.include $ROOT/spice/tcam_dummy_word.spice
.param t_c1=20n t_c2=45n t_hi=12.5n

* a word's sense as the strobe's and the race's nets see it, the word cut in segment 1
.subckt model_cut_word VDD VSS VBP VREF RUN MLRST CHGB STROBE SLH
xs1 VDD VSS VBP CHGB RUN MLRST ML1 MLSO MLSOB mlsa1
xs2 VDD VSS VREF MLRST MLSO STROBE STROBE MLSOB ML1 ML2 MATCH mlsa2
xc VSS VDD VSS VSS SLH ML1 tcam_cmp_cell
cml1 ML1 VSS 3.5f   $ ML1 wire, as the word level's estimate
cml2 ML2 VSS 5.5f   $ ML2 wire, as the word level's estimate
cmatch MATCH VSS 10f   $ the MATCH wire
.ends model_cut_word

* ---- supplies
vdd vdd 0 {vdd}
vsd vdd vdd_d 0
vsw vdd vdd_w 0
vsb vdd vdd_b 0
vload vload 0 {vdd}

* ---- bias: ibias (the datasheet's low end, as the search bench) sunk from IBIAS by the chip's generator
.param ibias=3.2u
bref 0 nref i = {ibias}
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsnk ibias nref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
xb vdd_b 0 ibias vref pd vbp bias_mirror
vrs vrs 0 0.2
rref vrs vref 2k

* ---- stimulus: CLKC and EVAL (200 ohm, 100 ps edges); the key all ones on the searchlines
vclkc clkcs 0 pwl(0 0 {t_c1} 0 {t_c1+100p} {vdd} {t_c1+t_hi} {vdd} {t_c1+t_hi+100p} 0
+ {t_c2} 0 {t_c2+100p} {vdd} {t_c2+t_hi} {vdd} {t_c2+t_hi+100p} 0)
rclkc clkcs clkc 200
veval evals 0 pwl(0 0 {t_c1+t_ce} 0 {t_c1+t_ce+100p} {vdd} {t_c1+t_hi+t_ce} {vdd} {t_c1+t_hi+t_ce+100p} 0
+ {t_c2+t_ce} 0 {t_c2+t_ce+100p} {vdd} {t_c2+t_hi+t_ce} {vdd} {t_c2+t_hi+t_ce+100p} 0)
reval evals eval 200
vslh slhs 0 {vdd}
rslh slhs slh 200
vsll slls 0 0
rsll slls sll 200

* ---- the dummy word and strobe_gen
xdw vdd_d 0 slh slh slh slh slh slh slh slh slh slh slh slh slh slh slh slh
+ sll sll sll sll sll sll sll sll sll sll sll sll sll sll sll sll
+ vbp vref chgb run mlrst strobe evalb dml2 stop stopb dq tcam_dummy_word
xsg vdd_d 0 vbp vref clkc eval stop stopb dml2 dq run mlrst chgb strobe evalb valid strobe_gen

* ---- load: the 16 words' sense, cut in segment 1 (SLB high on the conducting stack)
xw0 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw1 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw2 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw3 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw4 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw5 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw6 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw7 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw8 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw9 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw10 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw11 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw12 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw13 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw14 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
xw15 vdd_w 0 vbp vref run mlrst chgb strobe slh model_cut_word
* the array level's wire estimates on the sense column
cvbp vbp 0 10f
crun run 0 10f
cmlrst mlrst 0 10f
cchgb chgb 0 10f
* VALID into a kit inverter and 10 fF
xlnv lov valid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpv lov valid vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
clv valid 0 10f

* ---- measure the second cycle: times from EVAL's rise, energies over [t_c2 - 1 ns, t_c2 + 24 ns)
.tran 10p 70n
.save v(vdd) v(eval) v(clkc) v(xdw.dml1) v(dml2) v(stop) v(chgb) v(strobe) v(dq) v(valid) v(mlrst)
+ i(vsd) i(vsw) i(vsb)
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
let v1lo = 0.1
let v1hi = 0.3
let t_from = 44n
let t_to = 69n
meas tran te when v(eval)=$&half rise=1 from=$&t_from
meas tran ta when v(xdw.dml1)=$&v1lo rise=1 from=$&t_from
meas tran tb when v(xdw.dml1)=$&v1hi rise=1 from=$&t_from
meas tran tstop when v(stop)=$&half rise=1 from=$&t_from
meas tran vthd find v(xdw.dml1) at=$&tstop
meas tran tchf when v(chgb)=$&half fall=1 from=$&t_from
meas tran tchg when v(chgb)=$&half rise=1 from=$&tstop
meas tran tstr when v(strobe)=$&half rise=1 from=$&t_from
let tsh = tstr - 50p
meas tran vd2 find v(dml2) at=$&tsh
meas tran tdq when v(dq)=$&half rise=1 from=$&t_from
meas tran tval when v(valid)=$&half rise=1 from=$&t_from
meas tran trst when v(mlrst)=$&half rise=1 from=$&tstr
meas tran ed integ i(vsd) from=$&t_from to=$&t_to
meas tran ew integ i(vsw) from=$&t_from to=$&t_to
meas tran eb integ i(vsb) from=$&t_from to=$&t_to
let d_sd_v_per_ns = (v1hi - v1lo) / (tb - ta) * 1e-9
let d_t0d_ns = (ta - te) * 1e9 - v1lo / d_sd_v_per_ns
let d_vthd_v = vthd
let d_stop_ns = (tstop - te) * 1e9
let d_chgf_ns = (tchf - te) * 1e9
let d_chg_ns = (tchg - tstop) * 1e9
let d_strobe_ns = (tstr - tstop) * 1e9
let d_dml2_v = vd2
let d_dq_ns = (tdq - tstr) * 1e9
let d_valid_ns = (tval - tstr) * 1e9
let d_reset_ns = (trst - tstr) * 1e9
let d_e_fix_pj = ed * v(vdd)[0] * 1e12
let d_e_cut16_pj = ew * v(vdd)[0] * 1e12
let d_e_bias_pj = eb * v(vdd)[0] * 1e12
print d_sd_v_per_ns d_t0d_ns d_vthd_v d_stop_ns d_chgf_ns d_chg_ns d_strobe_ns d_dml2_v d_dq_ns d_valid_ns d_reset_ns
print d_e_fix_pj d_e_cut16_pj d_e_bias_pj
.endc
.end
