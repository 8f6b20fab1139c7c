* mlsa2_trip: where the second-segment latch trips, against VREF, at the corner (no row; datasheet and
* design notes). Nine mlsa2, each on its word's match lines (6 compare cells on ML1, 10 on ML2, all X), ML2
* held through 20 kOhm at VREF + dV (dV = -60 ... +20 mV in steps of 10); all nine fire at each strobe,
* as the survivors of a search do on the one VREF.
* stimulus: a first STROBE with MLSO low clears MATCH; the second (MLSO high) decides ML2 = VREF + 300 mV
*           (MATCH rises); the third decides ML2 = VREF + dV. STROBE, MLSO, MLSOB through 200 ohm, 100 ps.
* load:     MATCH into a kit inverter and 10 fF; VREF from 0.2 V through 2 kOhm with the bias_mirror's
*           decoupling MIM (27 x 28 um) on it; the searchlines (all ones) through 200 ohm
* measure:  each latch's MATCH at the end (dec_N: 1 match, 0 mismatch); trip_mv, the midpoint between the
*           highest level read as a mismatch and the lowest read as a match, printed only when the
*           decisions rise once along the ladder with both kinds on it
.param t_s0=10n t_m=14n t_l1=12n t_s1=20n t_l2=24n t_s2=30n t_w=1.5n

* ---- stimulus
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vrs vrs 0 0.2
rref vrs vref 2k
xcr vref 0 sky130_fd_pr__cap_mim_m3_1 W=27 L=28 MF=1 m=1
vslh slhs 0 {vdd}
rslh slhs slh 200
vsll slls 0 0
rsll slls sll 200
vstr strs 0 pwl(0 0 {t_s0} 0 {t_s0+100p} {vdd} {t_s0+t_w} {vdd} {t_s0+t_w+100p} 0
+ {t_s1} 0 {t_s1+100p} {vdd} {t_s1+t_w} {vdd} {t_s1+t_w+100p} 0
+ {t_s2} 0 {t_s2+100p} {vdd} {t_s2+t_w} {vdd} {t_s2+t_w+100p} 0)
rstr strs strobe 200
vms mss 0 pwl(0 0 {t_m} 0 {t_m+100p} {vdd})
rms mss mlso 200
vmsb msbs 0 pwl(0 {vdd} {t_m} {vdd} {t_m+100p} 0)
rmsb msbs mlsob 200
* ML2 levels: VREF + 300 mV for the second decision, VREF + dV for the third
vml0 mls0 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.06})
rml0 mls0 ml2_0 20k
vml1 mls1 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.05})
rml1 mls1 ml2_1 20k
vml2 mls2 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.04})
rml2 mls2 ml2_2 20k
vml3 mls3 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.03})
rml3 mls3 ml2_3 20k
vml4 mls4 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.02})
rml4 mls4 ml2_4 20k
vml5 mls5 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.01})
rml5 mls5 ml2_5 20k
vml6 mls6 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2+0})
rml6 mls6 ml2_6 20k
vml7 mls7 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2+0.01})
rml7 mls7 ml2_7 20k
vml8 mls8 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2+0.02})
rml8 mls8 ml2_8 20k

* ---- the latches (MLRST low: the bench holds ML2)
xs0 vdd 0 vref 0 mlso strobe strobe mlsob ml1_0 ml2_0 match0 mlsa2
xs1 vdd 0 vref 0 mlso strobe strobe mlsob ml1_1 ml2_1 match1 mlsa2
xs2 vdd 0 vref 0 mlso strobe strobe mlsob ml1_2 ml2_2 match2 mlsa2
xs3 vdd 0 vref 0 mlso strobe strobe mlsob ml1_3 ml2_3 match3 mlsa2
xs4 vdd 0 vref 0 mlso strobe strobe mlsob ml1_4 ml2_4 match4 mlsa2
xs5 vdd 0 vref 0 mlso strobe strobe mlsob ml1_5 ml2_5 match5 mlsa2
xs6 vdd 0 vref 0 mlso strobe strobe mlsob ml1_6 ml2_6 match6 mlsa2
xs7 vdd 0 vref 0 mlso strobe strobe mlsob ml1_7 ml2_7 match7 mlsa2
xs8 vdd 0 vref 0 mlso strobe strobe mlsob ml1_8 ml2_8 match8 mlsa2

* ---- load: each word's compare cells (all X), MATCH into a kit inverter and 10 fF
xc1_0_0 0 0 0 slh sll ml1_0 tcam_cmp_cell
xc1_0_1 0 0 0 slh sll ml1_0 tcam_cmp_cell
xc1_0_2 0 0 0 slh sll ml1_0 tcam_cmp_cell
xc1_0_3 0 0 0 slh sll ml1_0 tcam_cmp_cell
xc1_0_4 0 0 0 slh sll ml1_0 tcam_cmp_cell
xc1_0_5 0 0 0 slh sll ml1_0 tcam_cmp_cell
xc2_0_0 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_1 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_2 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_3 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_4 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_5 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_6 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_7 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_8 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc2_0_9 0 0 0 slh sll ml2_0 tcam_cmp_cell
xc1_1_0 0 0 0 slh sll ml1_1 tcam_cmp_cell
xc1_1_1 0 0 0 slh sll ml1_1 tcam_cmp_cell
xc1_1_2 0 0 0 slh sll ml1_1 tcam_cmp_cell
xc1_1_3 0 0 0 slh sll ml1_1 tcam_cmp_cell
xc1_1_4 0 0 0 slh sll ml1_1 tcam_cmp_cell
xc1_1_5 0 0 0 slh sll ml1_1 tcam_cmp_cell
xc2_1_0 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_1 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_2 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_3 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_4 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_5 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_6 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_7 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_8 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc2_1_9 0 0 0 slh sll ml2_1 tcam_cmp_cell
xc1_2_0 0 0 0 slh sll ml1_2 tcam_cmp_cell
xc1_2_1 0 0 0 slh sll ml1_2 tcam_cmp_cell
xc1_2_2 0 0 0 slh sll ml1_2 tcam_cmp_cell
xc1_2_3 0 0 0 slh sll ml1_2 tcam_cmp_cell
xc1_2_4 0 0 0 slh sll ml1_2 tcam_cmp_cell
xc1_2_5 0 0 0 slh sll ml1_2 tcam_cmp_cell
xc2_2_0 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_1 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_2 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_3 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_4 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_5 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_6 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_7 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_8 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc2_2_9 0 0 0 slh sll ml2_2 tcam_cmp_cell
xc1_3_0 0 0 0 slh sll ml1_3 tcam_cmp_cell
xc1_3_1 0 0 0 slh sll ml1_3 tcam_cmp_cell
xc1_3_2 0 0 0 slh sll ml1_3 tcam_cmp_cell
xc1_3_3 0 0 0 slh sll ml1_3 tcam_cmp_cell
xc1_3_4 0 0 0 slh sll ml1_3 tcam_cmp_cell
xc1_3_5 0 0 0 slh sll ml1_3 tcam_cmp_cell
xc2_3_0 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_1 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_2 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_3 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_4 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_5 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_6 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_7 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_8 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc2_3_9 0 0 0 slh sll ml2_3 tcam_cmp_cell
xc1_4_0 0 0 0 slh sll ml1_4 tcam_cmp_cell
xc1_4_1 0 0 0 slh sll ml1_4 tcam_cmp_cell
xc1_4_2 0 0 0 slh sll ml1_4 tcam_cmp_cell
xc1_4_3 0 0 0 slh sll ml1_4 tcam_cmp_cell
xc1_4_4 0 0 0 slh sll ml1_4 tcam_cmp_cell
xc1_4_5 0 0 0 slh sll ml1_4 tcam_cmp_cell
xc2_4_0 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_1 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_2 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_3 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_4 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_5 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_6 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_7 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_8 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc2_4_9 0 0 0 slh sll ml2_4 tcam_cmp_cell
xc1_5_0 0 0 0 slh sll ml1_5 tcam_cmp_cell
xc1_5_1 0 0 0 slh sll ml1_5 tcam_cmp_cell
xc1_5_2 0 0 0 slh sll ml1_5 tcam_cmp_cell
xc1_5_3 0 0 0 slh sll ml1_5 tcam_cmp_cell
xc1_5_4 0 0 0 slh sll ml1_5 tcam_cmp_cell
xc1_5_5 0 0 0 slh sll ml1_5 tcam_cmp_cell
xc2_5_0 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_1 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_2 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_3 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_4 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_5 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_6 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_7 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_8 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc2_5_9 0 0 0 slh sll ml2_5 tcam_cmp_cell
xc1_6_0 0 0 0 slh sll ml1_6 tcam_cmp_cell
xc1_6_1 0 0 0 slh sll ml1_6 tcam_cmp_cell
xc1_6_2 0 0 0 slh sll ml1_6 tcam_cmp_cell
xc1_6_3 0 0 0 slh sll ml1_6 tcam_cmp_cell
xc1_6_4 0 0 0 slh sll ml1_6 tcam_cmp_cell
xc1_6_5 0 0 0 slh sll ml1_6 tcam_cmp_cell
xc2_6_0 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_1 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_2 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_3 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_4 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_5 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_6 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_7 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_8 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc2_6_9 0 0 0 slh sll ml2_6 tcam_cmp_cell
xc1_7_0 0 0 0 slh sll ml1_7 tcam_cmp_cell
xc1_7_1 0 0 0 slh sll ml1_7 tcam_cmp_cell
xc1_7_2 0 0 0 slh sll ml1_7 tcam_cmp_cell
xc1_7_3 0 0 0 slh sll ml1_7 tcam_cmp_cell
xc1_7_4 0 0 0 slh sll ml1_7 tcam_cmp_cell
xc1_7_5 0 0 0 slh sll ml1_7 tcam_cmp_cell
xc2_7_0 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_1 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_2 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_3 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_4 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_5 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_6 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_7 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_8 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc2_7_9 0 0 0 slh sll ml2_7 tcam_cmp_cell
xc1_8_0 0 0 0 slh sll ml1_8 tcam_cmp_cell
xc1_8_1 0 0 0 slh sll ml1_8 tcam_cmp_cell
xc1_8_2 0 0 0 slh sll ml1_8 tcam_cmp_cell
xc1_8_3 0 0 0 slh sll ml1_8 tcam_cmp_cell
xc1_8_4 0 0 0 slh sll ml1_8 tcam_cmp_cell
xc1_8_5 0 0 0 slh sll ml1_8 tcam_cmp_cell
xc2_8_0 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_1 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_2 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_3 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_4 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_5 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_6 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_7 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_8 0 0 0 slh sll ml2_8 tcam_cmp_cell
xc2_8_9 0 0 0 slh sll ml2_8 tcam_cmp_cell
xln0 lo0 match0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp0 lo0 match0 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl0 match0 0 10f
xln1 lo1 match1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp1 lo1 match1 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl1 match1 0 10f
xln2 lo2 match2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp2 lo2 match2 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl2 match2 0 10f
xln3 lo3 match3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp3 lo3 match3 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl3 match3 0 10f
xln4 lo4 match4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp4 lo4 match4 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl4 match4 0 10f
xln5 lo5 match5 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp5 lo5 match5 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl5 match5 0 10f
xln6 lo6 match6 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp6 lo6 match6 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl6 match6 0 10f
xln7 lo7 match7 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp7 lo7 match7 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl7 match7 0 10f
xln8 lo8 match8 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp8 lo8 match8 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl8 match8 0 10f

* ---- measure
.tran 10p 36n
.save v(vdd) v(strobe) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8)
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
let last = length(time) - 1
let dec_0 = v(match0)[last] gt half
let dec_1 = v(match1)[last] gt half
let dec_2 = v(match2)[last] gt half
let dec_3 = v(match3)[last] gt half
let dec_4 = v(match4)[last] gt half
let dec_5 = v(match5)[last] gt half
let dec_6 = v(match6)[last] gt half
let dec_7 = v(match7)[last] gt half
let dec_8 = v(match8)[last] gt half
let levels = vector(9) * 10 - 60
let n = dec_0 + dec_1 + dec_2 + dec_3 + dec_4 + dec_5 + dec_6 + dec_7 + dec_8
let falls = (dec_0 gt dec_1) + (dec_1 gt dec_2) + (dec_2 gt dec_3) + (dec_3 gt dec_4) + (dec_4 gt dec_5) + (dec_5 gt dec_6) + (dec_6 gt dec_7) + (dec_7 gt dec_8)
print dec_0 dec_1 dec_2 dec_3 dec_4 dec_5 dec_6 dec_7 dec_8
if (falls eq 0) and (n gt 0) and (n lt 9)
  let k = 9 - n
  let trip_mv = levels[k] - 5
  print trip_mv
end
.endc
.end
