* mlsa2_trip: where the second-segment latch trips, against VREF, at the corner (no row; datasheet and
* design notes). Seventeen mlsa2, each on its word's match lines (6 compare cells on ML1, 10 on ML2, all X), ML2
* set to VREF + dV (dV = -60 ... +20 mV in steps of 5) through a kit switch that opens 0.5 ns before the
* strobe, so that ML2 floats at the decision as in the macro (a resistor holding ML2 would drain part of the
* tail's kick on ML2 during the decision; design review of the third landing, F11). All seventeen fire at each
* strobe, as the survivors of a search do on the one VREF.
* stimulus: a first STROBE with MLSO low clears MATCH; the second (MLSO high) decides ML2 = VREF + 300 mV
*           (MATCH rises); the third decides ML2 = VREF + dV. STROBE, MLSO, MLSOB, the switch's gates
*           and the levels through 200 ohm, 100 ps edges.
* load:     MATCH into a kit inverter and 10 fF; VREF from 0.2 V through 2 kOhm with the bias_mirror's
*           decoupling MIM (27 x 28 um) on it; the searchlines (all ones) through 200 ohm
* measure:  each latch's MATCH at the end (dec_N: 1 match, 0 mismatch) and its ML2 and VREF 50 ps before the
*           third strobe starts (the switch's charge moves ML2 off the ladder's level: the trip is taken from
*           the levels the latches saw); trip_mv, the midpoint between the highest ML2 read as a mismatch
*           and the lowest read as a match, less VREF, printed only when the decisions rise once along the
*           ladder with both kinds on it
.param t_s0=10n t_m=14n t_l1=12n t_s1=20n t_l2=24n t_s2=30n t_w=1.5n t_open=0.5n t_close=22.5n
* fire_odd = 1: all seventeen latches fire (every word and the dummy surviving segment 1, as in the margin
* bench); 0: the odd ones stay cut (MLSO low, tail off) and nine fire on the 10 mV ladder of the even ones
.param fire_odd=1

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
vmso msos 0 pwl(0 0 {t_m} 0 {t_m+100p} {vdd*fire_odd})
rmso msos mlso_o 200
vmsob msobs 0 pwl(0 {vdd} {t_m} {vdd} {t_m+100p} {vdd*(1-fire_odd)})
rmsob msobs mlsob_o 200
* the switches' gates: closed until t_open before the second strobe, closed again after it (t_close), open
* from t_open before the third; SWB is SW's complement
vsw sws 0 pwl(0 {vdd} {t_s1-t_open-100p} {vdd} {t_s1-t_open} 0 {t_close} 0 {t_close+100p} {vdd}
+ {t_s2-t_open-100p} {vdd} {t_s2-t_open} 0)
rsw sws sw 200
vswb swbs 0 pwl(0 0 {t_s1-t_open-100p} 0 {t_s1-t_open} {vdd} {t_close} {vdd} {t_close+100p} 0
+ {t_s2-t_open-100p} 0 {t_s2-t_open} {vdd})
rswb swbs swb 200
* ML2 levels: VREF + 300 mV for the second decision, VREF + dV for the third
vml0 mls0 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.06})
rml0 mls0 mlr0 200
vml1 mls1 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.055})
rml1 mls1 mlr1 200
vml2 mls2 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.05})
rml2 mls2 mlr2 200
vml3 mls3 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.045})
rml3 mls3 mlr3 200
vml4 mls4 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.04})
rml4 mls4 mlr4 200
vml5 mls5 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.035})
rml5 mls5 mlr5 200
vml6 mls6 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.03})
rml6 mls6 mlr6 200
vml7 mls7 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.025})
rml7 mls7 mlr7 200
vml8 mls8 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.02})
rml8 mls8 mlr8 200
vml9 mls9 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.015})
rml9 mls9 mlr9 200
vml10 mls10 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.01})
rml10 mls10 mlr10 200
vml11 mls11 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2-0.005})
rml11 mls11 mlr11 200
vml12 mls12 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2+0})
rml12 mls12 mlr12 200
vml13 mls13 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2+0.005})
rml13 mls13 mlr13 200
vml14 mls14 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2+0.01})
rml14 mls14 mlr14 200
vml15 mls15 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2+0.015})
rml15 mls15 mlr15 200
vml16 mls16 0 pwl(0 0 {t_l1} 0 {t_l1+100p} 0.5 {t_l2} 0.5 {t_l2+100p} {0.2+0.02})
rml16 mls16 mlr16 200
* each ML2's switch: a kit transmission gate at minimum size (nfet passes the 0.14 to 0.5 V levels; the pfet
* of the same width takes back part of the nfet's gate feedthrough when both open)
xtn0 mlr0 sw ml2_0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp0 mlr0 swb ml2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn1 mlr1 sw ml2_1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp1 mlr1 swb ml2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn2 mlr2 sw ml2_2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2 mlr2 swb ml2_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn3 mlr3 sw ml2_3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3 mlr3 swb ml2_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn4 mlr4 sw ml2_4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp4 mlr4 swb ml2_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn5 mlr5 sw ml2_5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp5 mlr5 swb ml2_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn6 mlr6 sw ml2_6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp6 mlr6 swb ml2_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn7 mlr7 sw ml2_7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp7 mlr7 swb ml2_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn8 mlr8 sw ml2_8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp8 mlr8 swb ml2_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn9 mlr9 sw ml2_9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp9 mlr9 swb ml2_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn10 mlr10 sw ml2_10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp10 mlr10 swb ml2_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn11 mlr11 sw ml2_11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp11 mlr11 swb ml2_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn12 mlr12 sw ml2_12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp12 mlr12 swb ml2_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn13 mlr13 sw ml2_13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp13 mlr13 swb ml2_13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn14 mlr14 sw ml2_14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp14 mlr14 swb ml2_14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn15 mlr15 sw ml2_15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp15 mlr15 swb ml2_15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn16 mlr16 sw ml2_16 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp16 mlr16 swb ml2_16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- the latches (MLRST low: the bench holds ML2)
xs0 vdd 0 vref 0 mlso strobe strobe mlsob ml1_0 ml2_0 match0 mlsa2
xs1 vdd 0 vref 0 mlso_o strobe strobe mlsob_o ml1_1 ml2_1 match1 mlsa2
xs2 vdd 0 vref 0 mlso strobe strobe mlsob ml1_2 ml2_2 match2 mlsa2
xs3 vdd 0 vref 0 mlso_o strobe strobe mlsob_o ml1_3 ml2_3 match3 mlsa2
xs4 vdd 0 vref 0 mlso strobe strobe mlsob ml1_4 ml2_4 match4 mlsa2
xs5 vdd 0 vref 0 mlso_o strobe strobe mlsob_o ml1_5 ml2_5 match5 mlsa2
xs6 vdd 0 vref 0 mlso strobe strobe mlsob ml1_6 ml2_6 match6 mlsa2
xs7 vdd 0 vref 0 mlso_o strobe strobe mlsob_o ml1_7 ml2_7 match7 mlsa2
xs8 vdd 0 vref 0 mlso strobe strobe mlsob ml1_8 ml2_8 match8 mlsa2
xs9 vdd 0 vref 0 mlso_o strobe strobe mlsob_o ml1_9 ml2_9 match9 mlsa2
xs10 vdd 0 vref 0 mlso strobe strobe mlsob ml1_10 ml2_10 match10 mlsa2
xs11 vdd 0 vref 0 mlso_o strobe strobe mlsob_o ml1_11 ml2_11 match11 mlsa2
xs12 vdd 0 vref 0 mlso strobe strobe mlsob ml1_12 ml2_12 match12 mlsa2
xs13 vdd 0 vref 0 mlso_o strobe strobe mlsob_o ml1_13 ml2_13 match13 mlsa2
xs14 vdd 0 vref 0 mlso strobe strobe mlsob ml1_14 ml2_14 match14 mlsa2
xs15 vdd 0 vref 0 mlso_o strobe strobe mlsob_o ml1_15 ml2_15 match15 mlsa2
xs16 vdd 0 vref 0 mlso strobe strobe mlsob ml1_16 ml2_16 match16 mlsa2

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
xc1_9_0 0 0 0 slh sll ml1_9 tcam_cmp_cell
xc1_9_1 0 0 0 slh sll ml1_9 tcam_cmp_cell
xc1_9_2 0 0 0 slh sll ml1_9 tcam_cmp_cell
xc1_9_3 0 0 0 slh sll ml1_9 tcam_cmp_cell
xc1_9_4 0 0 0 slh sll ml1_9 tcam_cmp_cell
xc1_9_5 0 0 0 slh sll ml1_9 tcam_cmp_cell
xc2_9_0 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_1 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_2 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_3 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_4 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_5 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_6 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_7 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_8 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc2_9_9 0 0 0 slh sll ml2_9 tcam_cmp_cell
xc1_10_0 0 0 0 slh sll ml1_10 tcam_cmp_cell
xc1_10_1 0 0 0 slh sll ml1_10 tcam_cmp_cell
xc1_10_2 0 0 0 slh sll ml1_10 tcam_cmp_cell
xc1_10_3 0 0 0 slh sll ml1_10 tcam_cmp_cell
xc1_10_4 0 0 0 slh sll ml1_10 tcam_cmp_cell
xc1_10_5 0 0 0 slh sll ml1_10 tcam_cmp_cell
xc2_10_0 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_1 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_2 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_3 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_4 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_5 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_6 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_7 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_8 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc2_10_9 0 0 0 slh sll ml2_10 tcam_cmp_cell
xc1_11_0 0 0 0 slh sll ml1_11 tcam_cmp_cell
xc1_11_1 0 0 0 slh sll ml1_11 tcam_cmp_cell
xc1_11_2 0 0 0 slh sll ml1_11 tcam_cmp_cell
xc1_11_3 0 0 0 slh sll ml1_11 tcam_cmp_cell
xc1_11_4 0 0 0 slh sll ml1_11 tcam_cmp_cell
xc1_11_5 0 0 0 slh sll ml1_11 tcam_cmp_cell
xc2_11_0 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_1 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_2 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_3 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_4 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_5 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_6 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_7 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_8 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc2_11_9 0 0 0 slh sll ml2_11 tcam_cmp_cell
xc1_12_0 0 0 0 slh sll ml1_12 tcam_cmp_cell
xc1_12_1 0 0 0 slh sll ml1_12 tcam_cmp_cell
xc1_12_2 0 0 0 slh sll ml1_12 tcam_cmp_cell
xc1_12_3 0 0 0 slh sll ml1_12 tcam_cmp_cell
xc1_12_4 0 0 0 slh sll ml1_12 tcam_cmp_cell
xc1_12_5 0 0 0 slh sll ml1_12 tcam_cmp_cell
xc2_12_0 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_1 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_2 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_3 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_4 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_5 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_6 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_7 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_8 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc2_12_9 0 0 0 slh sll ml2_12 tcam_cmp_cell
xc1_13_0 0 0 0 slh sll ml1_13 tcam_cmp_cell
xc1_13_1 0 0 0 slh sll ml1_13 tcam_cmp_cell
xc1_13_2 0 0 0 slh sll ml1_13 tcam_cmp_cell
xc1_13_3 0 0 0 slh sll ml1_13 tcam_cmp_cell
xc1_13_4 0 0 0 slh sll ml1_13 tcam_cmp_cell
xc1_13_5 0 0 0 slh sll ml1_13 tcam_cmp_cell
xc2_13_0 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_1 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_2 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_3 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_4 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_5 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_6 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_7 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_8 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc2_13_9 0 0 0 slh sll ml2_13 tcam_cmp_cell
xc1_14_0 0 0 0 slh sll ml1_14 tcam_cmp_cell
xc1_14_1 0 0 0 slh sll ml1_14 tcam_cmp_cell
xc1_14_2 0 0 0 slh sll ml1_14 tcam_cmp_cell
xc1_14_3 0 0 0 slh sll ml1_14 tcam_cmp_cell
xc1_14_4 0 0 0 slh sll ml1_14 tcam_cmp_cell
xc1_14_5 0 0 0 slh sll ml1_14 tcam_cmp_cell
xc2_14_0 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_1 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_2 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_3 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_4 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_5 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_6 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_7 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_8 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc2_14_9 0 0 0 slh sll ml2_14 tcam_cmp_cell
xc1_15_0 0 0 0 slh sll ml1_15 tcam_cmp_cell
xc1_15_1 0 0 0 slh sll ml1_15 tcam_cmp_cell
xc1_15_2 0 0 0 slh sll ml1_15 tcam_cmp_cell
xc1_15_3 0 0 0 slh sll ml1_15 tcam_cmp_cell
xc1_15_4 0 0 0 slh sll ml1_15 tcam_cmp_cell
xc1_15_5 0 0 0 slh sll ml1_15 tcam_cmp_cell
xc2_15_0 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_1 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_2 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_3 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_4 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_5 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_6 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_7 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_8 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc2_15_9 0 0 0 slh sll ml2_15 tcam_cmp_cell
xc1_16_0 0 0 0 slh sll ml1_16 tcam_cmp_cell
xc1_16_1 0 0 0 slh sll ml1_16 tcam_cmp_cell
xc1_16_2 0 0 0 slh sll ml1_16 tcam_cmp_cell
xc1_16_3 0 0 0 slh sll ml1_16 tcam_cmp_cell
xc1_16_4 0 0 0 slh sll ml1_16 tcam_cmp_cell
xc1_16_5 0 0 0 slh sll ml1_16 tcam_cmp_cell
xc2_16_0 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_1 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_2 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_3 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_4 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_5 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_6 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_7 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_8 0 0 0 slh sll ml2_16 tcam_cmp_cell
xc2_16_9 0 0 0 slh sll ml2_16 tcam_cmp_cell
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
xln9 lo9 match9 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp9 lo9 match9 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl9 match9 0 10f
xln10 lo10 match10 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp10 lo10 match10 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl10 match10 0 10f
xln11 lo11 match11 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp11 lo11 match11 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl11 match11 0 10f
xln12 lo12 match12 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp12 lo12 match12 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl12 match12 0 10f
xln13 lo13 match13 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp13 lo13 match13 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl13 match13 0 10f
xln14 lo14 match14 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp14 lo14 match14 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl14 match14 0 10f
xln15 lo15 match15 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp15 lo15 match15 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl15 match15 0 10f
xln16 lo16 match16 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp16 lo16 match16 vload vload sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl16 match16 0 10f

* ---- measure
.tran 10p 36n
.save v(vdd) v(strobe) v(vref) v(mlso_o) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(match16) v(ml2_0)
+ v(ml2_1) v(ml2_2) v(ml2_3) v(ml2_4) v(ml2_5) v(ml2_6) v(ml2_7) v(ml2_8) v(ml2_9) v(ml2_10) v(ml2_11)
+ v(ml2_12) v(ml2_13) v(ml2_14) v(ml2_15) v(ml2_16)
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
let dec_9 = v(match9)[last] gt half
let dec_10 = v(match10)[last] gt half
let dec_11 = v(match11)[last] gt half
let dec_12 = v(match12)[last] gt half
let dec_13 = v(match13)[last] gt half
let dec_14 = v(match14)[last] gt half
let dec_15 = v(match15)[last] gt half
let dec_16 = v(match16)[last] gt half
* ML2 and VREF 50 ps before the third strobe starts (t_s2 = 30 ns), 0.45 ns after the switches opened
meas tran vr find v(vref) at=29.95n
meas tran lv_0 find v(ml2_0) at=29.95n
meas tran lv_1 find v(ml2_1) at=29.95n
meas tran lv_2 find v(ml2_2) at=29.95n
meas tran lv_3 find v(ml2_3) at=29.95n
meas tran lv_4 find v(ml2_4) at=29.95n
meas tran lv_5 find v(ml2_5) at=29.95n
meas tran lv_6 find v(ml2_6) at=29.95n
meas tran lv_7 find v(ml2_7) at=29.95n
meas tran lv_8 find v(ml2_8) at=29.95n
meas tran lv_9 find v(ml2_9) at=29.95n
meas tran lv_10 find v(ml2_10) at=29.95n
meas tran lv_11 find v(ml2_11) at=29.95n
meas tran lv_12 find v(ml2_12) at=29.95n
meas tran lv_13 find v(ml2_13) at=29.95n
meas tran lv_14 find v(ml2_14) at=29.95n
meas tran lv_15 find v(ml2_15) at=29.95n
meas tran lv_16 find v(ml2_16) at=29.95n
let lv = vector(17)
let lv[0] = lv_0
let lv[1] = lv_1
let lv[2] = lv_2
let lv[3] = lv_3
let lv[4] = lv_4
let lv[5] = lv_5
let lv[6] = lv_6
let lv[7] = lv_7
let lv[8] = lv_8
let lv[9] = lv_9
let lv[10] = lv_10
let lv[11] = lv_11
let lv[12] = lv_12
let lv[13] = lv_13
let lv[14] = lv_14
let lv[15] = lv_15
let lv[16] = lv_16
let dec = vector(17)
let dec[0] = dec_0
let dec[1] = dec_1
let dec[2] = dec_2
let dec[3] = dec_3
let dec[4] = dec_4
let dec[5] = dec_5
let dec[6] = dec_6
let dec[7] = dec_7
let dec[8] = dec_8
let dec[9] = dec_9
let dec[10] = dec_10
let dec[11] = dec_11
let dec[12] = dec_12
let dec[13] = dec_13
let dec[14] = dec_14
let dec[15] = dec_15
let dec[16] = dec_16
* which latches fired: the even ones always, the odd ones when their MLSO is high
let odd = v(mlso_o)[last] gt half
let fired = vector(17) * 0 + 1
let fired[1] = odd
let fired[3] = odd
let fired[5] = odd
let fired[7] = odd
let fired[9] = odd
let fired[11] = odd
let fired[13] = odd
let fired[15] = odd
* the levels must climb along the ladder, or the switches did not set them
let dips = (lv_0 ge lv_1) + (lv_1 ge lv_2) + (lv_2 ge lv_3) + (lv_3 ge lv_4) + (lv_4 ge lv_5) + (lv_5 ge lv_6)
let dips = dips + (lv_6 ge lv_7) + (lv_7 ge lv_8) + (lv_8 ge lv_9) + (lv_9 ge lv_10) + (lv_10 ge lv_11) + (lv_11 ge lv_12)
let dips = dips + (lv_12 ge lv_13) + (lv_13 ge lv_14) + (lv_14 ge lv_15) + (lv_15 ge lv_16)
* a latch that did not fire is a word cut in segment 1: it must read 0
let cut_hi = mean(dec * (1 - fired)) * length(dec)
* the highest level read as a mismatch and the lowest read as a match, among the latches that fired
let mis = (1 - dec) * fired
let mat = dec * fired
let n_mis = mean(mis) * length(mis)
let n_mat = mean(mat) * length(mat)
let hi_mis = vecmax(lv * mis - (1 - mis))
let lo_mat = vecmin(lv * mat + 9 * (1 - mat))
let n_fired = mean(fired) * length(fired)
* how far the switches' charge left ML2 from its set level (the dV = 0 latch)
let set_mv = (lv_12 - vr) * 1000
print dec_0 dec_1 dec_2 dec_3 dec_4 dec_5 dec_6 dec_7 dec_8
print dec_9 dec_10 dec_11 dec_12 dec_13 dec_14 dec_15 dec_16
print set_mv n_fired
* printed only when the decisions rise once along the ladder with both kinds on it
if (dips eq 0) and (cut_hi eq 0) and (n_mis gt 0) and (n_mat gt 0) and (hi_mis lt lo_mat)
  let trip_mv = ((hi_mis + lo_mat) / 2 - vr) * 1000
  print trip_mv
end
.endc
.end
