* model block bench "front": the search's front end. CLK and SEARCH through the input latch and clk_gate,
* the 16 searchline drivers (key and mask latches, SL/SLB), and sl_replica, whose falling replica line
* releases EVAL. Figures: the key-to-searchline delay, CLK to EVAL, and the front's energy per search,
* with and without moved searchlines.
* stimulus: the search_delay bench's timing (tools/benchstim.py): 25 ns cycles, CLK rising at 20, 45, 70,
*           95 ns, SEARCH from 20.2 ns, every input through 200 ohm with 100 ps edges; KEY changes 0.5 ns before
*           the CLK rise (the datasheet's set-up): every bit 0 -> 1 before the 45 ns search (32 lines move), none
*           before 70 ns, bit 0 alone 1 -> 0 before 95 ns (2 lines move); KMASK 0, WE 0, PD 0
* load:     each searchline and its complement: the gates of the 17 words' compare stacks on it (one kit
*           NFET of the cell's size, m = 17, channel at VSS as the reset match lines hold it) and 7.5 fF of
*           wire (the array level's estimate); the core's wire estimates on KG, KGB, WCLK, WDG, PDB; the
*           replica line's wire; EVAL and CLKC: strobe_gen's gates on them (~3 fF each, an estimate)
* supplies: every front block on vdd_f
.param t_r1=20n t_r2=45n t_r3=70n t_r4=95n t_hi=12.5n t_su=0.5n

vdd vdd 0 {vdd}
vsf vdd vdd_f 0

* ---- stimulus
vclk clk_src 0 pwl(0 0 {t_r1} 0 {t_r1+100p} {vdd} {t_r1+t_hi} {vdd} {t_r1+t_hi+100p} 0
+ {t_r2} 0 {t_r2+100p} {vdd} {t_r2+t_hi} {vdd} {t_r2+t_hi+100p} 0
+ {t_r3} 0 {t_r3+100p} {vdd} {t_r3+t_hi} {vdd} {t_r3+t_hi+100p} 0
+ {t_r4} 0 {t_r4+100p} {vdd} {t_r4+t_hi} {vdd} {t_r4+t_hi+100p} 0)
rclk clk_src clk 200
vsearch searchs 0 pwl(0 0 {t_r1+200p} 0 {t_r1+300p} {vdd})
rsearch searchs search 200
vwe wes 0 0
rwe wes we 200
vpd pds 0 0
rpd pds pd 200
vkmask kmasks 0 0
rkmask kmasks kmask 200
vkey0 key0s 0 pwl(0 0 {t_r2-t_su} 0 {t_r2-t_su+100p} {vdd} {t_r4-t_su} {vdd} {t_r4-t_su+100p} 0)
rkey0 key0s key0 200
vkeyr keyrs 0 pwl(0 0 {t_r2-t_su} 0 {t_r2-t_su+100p} {vdd})
rkeyr keyrs keyr 200

* ---- the front: input latches, clk_gate, 16 searchline drivers, the replica
xlwe vdd_f 0 we clkb wel welb in_latch
xlsr vdd_f 0 search clkb srl srlb in_latch
xcg vdd_f 0 clk pd we search wel welb srl pdb clkb clkc clks wclk wdg kg kgb clk_gate
xsd0 vdd_f 0 kg kgb pdb key0 kmask sl0 slb0 sl_driver
xsd1 vdd_f 0 kg kgb pdb keyr kmask sl1 slb1 sl_driver
xsd2 vdd_f 0 kg kgb pdb keyr kmask sl2 slb2 sl_driver
xsd3 vdd_f 0 kg kgb pdb keyr kmask sl3 slb3 sl_driver
xsd4 vdd_f 0 kg kgb pdb keyr kmask sl4 slb4 sl_driver
xsd5 vdd_f 0 kg kgb pdb keyr kmask sl5 slb5 sl_driver
xsd6 vdd_f 0 kg kgb pdb keyr kmask sl6 slb6 sl_driver
xsd7 vdd_f 0 kg kgb pdb keyr kmask sl7 slb7 sl_driver
xsd8 vdd_f 0 kg kgb pdb keyr kmask sl8 slb8 sl_driver
xsd9 vdd_f 0 kg kgb pdb keyr kmask sl9 slb9 sl_driver
xsd10 vdd_f 0 kg kgb pdb keyr kmask sl10 slb10 sl_driver
xsd11 vdd_f 0 kg kgb pdb keyr kmask sl11 slb11 sl_driver
xsd12 vdd_f 0 kg kgb pdb keyr kmask sl12 slb12 sl_driver
xsd13 vdd_f 0 kg kgb pdb keyr kmask sl13 slb13 sl_driver
xsd14 vdd_f 0 kg kgb pdb keyr kmask sl14 slb14 sl_driver
xsd15 vdd_f 0 kg kgb pdb keyr kmask sl15 slb15 sl_driver
xrep vdd_f 0 clks pdb repsl eval sl_replica

* ---- load
xgl0 0 sl0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb0 0 slb0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl0 sl0 0 7.5f
cslb0 slb0 0 7.5f
xgl1 0 sl1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb1 0 slb1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl1 sl1 0 7.5f
cslb1 slb1 0 7.5f
xgl2 0 sl2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb2 0 slb2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl2 sl2 0 7.5f
cslb2 slb2 0 7.5f
xgl3 0 sl3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb3 0 slb3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl3 sl3 0 7.5f
cslb3 slb3 0 7.5f
xgl4 0 sl4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb4 0 slb4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl4 sl4 0 7.5f
cslb4 slb4 0 7.5f
xgl5 0 sl5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb5 0 slb5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl5 sl5 0 7.5f
cslb5 slb5 0 7.5f
xgl6 0 sl6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb6 0 slb6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl6 sl6 0 7.5f
cslb6 slb6 0 7.5f
xgl7 0 sl7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb7 0 slb7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl7 sl7 0 7.5f
cslb7 slb7 0 7.5f
xgl8 0 sl8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb8 0 slb8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl8 sl8 0 7.5f
cslb8 slb8 0 7.5f
xgl9 0 sl9 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb9 0 slb9 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl9 sl9 0 7.5f
cslb9 slb9 0 7.5f
xgl10 0 sl10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb10 0 slb10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl10 sl10 0 7.5f
cslb10 slb10 0 7.5f
xgl11 0 sl11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb11 0 slb11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl11 sl11 0 7.5f
cslb11 slb11 0 7.5f
xgl12 0 sl12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb12 0 slb12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl12 sl12 0 7.5f
cslb12 slb12 0 7.5f
xgl13 0 sl13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb13 0 slb13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl13 sl13 0 7.5f
cslb13 slb13 0 7.5f
xgl14 0 sl14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb14 0 slb14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl14 sl14 0 7.5f
cslb14 slb14 0 7.5f
xgl15 0 sl15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xglb15 0 slb15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
csl15 sl15 0 7.5f
cslb15 slb15 0 7.5f
ckg kg 0 10f   $ KG across 16 columns, as the core's estimate
ckgb kgb 0 10f
cwclk wclk 0 10f
cwdg wdg 0 10f
cpdb pdb 0 10f
crepsl repsl 0 7.5f   $ replica searchline wire: as a real searchline
ceval eval 0 3f   $ strobe_gen's gates on EVAL (estimate)
cclkc clkc 0 3f   $ strobe_gen's gates on CLKC (estimate)

* ---- measure
.tran 10p 120n
.save v(vdd) v(clk) v(clkc) v(eval) v(key0) v(sl0) v(slb0) i(vsf)
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
let t2 = 44n
let t3 = 69n
let t4 = 94n
let t5 = 119n
* searchline 0: up before the 45 ns search, down before the 95 ns search
meas tran tk1 when v(key0)=$&half rise=1 from=$&t2
meas tran ts1 when v(sl0)=$&half rise=1 from=$&t2
meas tran tk2 when v(key0)=$&half fall=1 from=$&t4
meas tran ts2 when v(sl0)=$&half fall=1 from=$&t4
* CLK to EVAL and CLKC to EVAL, at the 70 ns search; EVAL's fall after CLK's
meas tran tc when v(clk)=$&half rise=1 from=$&t3
meas tran tcc when v(clkc)=$&half rise=1 from=$&t3
meas tran tev when v(eval)=$&half rise=1 from=$&t3
meas tran tcf when v(clk)=$&half fall=1 from=$&t3
meas tran tef when v(eval)=$&half fall=1 from=$&t3
* energy of each search cycle from 1 ns before its CLK rise
meas tran e2 integ i(vsf) from=$&t2 to=$&t3
meas tran e3 integ i(vsf) from=$&t3 to=$&t4
meas tran e4 integ i(vsf) from=$&t4 to=$&t5
let f_key_sl_rise_ns = (ts1 - tk1) * 1e9
let f_key_sl_fall_ns = (ts2 - tk2) * 1e9
let f_clk_eval_ns = (tev - tc) * 1e9
let f_clkc_eval_ns = (tev - tcc) * 1e9
let f_eval_fall_ns = (tef - tcf) * 1e9
let f_e_32_pj = e2 * v(vdd)[0] * 1e12
let f_e_0_pj = e3 * v(vdd)[0] * 1e12
let f_e_2_pj = e4 * v(vdd)[0] * 1e12
print f_key_sl_rise_ns f_key_sl_fall_ns f_clk_eval_ns f_clkc_eval_ns f_eval_fall_ns f_e_32_pj f_e_0_pj f_e_2_pj
.endc
.end
