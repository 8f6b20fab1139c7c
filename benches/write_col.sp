* write_col: one column of the array written through its write periphery.
* 16 tcam_cell on one bl_driver's bitlines; 16 wl_driver decoded from 4 WADDR in_latch (G = CLKB);
* WCLK, WDG and CLKB from the core's own clk_gate (design review F6), WE and SEARCH through in_latch; CLK
* period 25 ns, driven through 200 ohm with 100 ps edges.
* Every write input changes 0.2 ns after the CLK rise that latched it (design review R3).
* Prints write_errors (written words), hold_errors (other words), write_margin_ns (slowest write:
* WL rise 50% to the cell's node crossing), write_slack_ns (least node crossing to WL fall 50%),
* cell_leak_na (hold current of the 16 cells per 6T half, WL low, bitlines high).

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vcd vdd vddc 0
vcs vssc 0 0
vml ml 0 0

* ---------------------------------------------------------------- stimulus
* CLK rises at 12.5 ns + k*25 ns, 100 ps edges, through 200 ohm; WE asks a write in cycles 1 to 8 and 10
* (the CLK rises at 12.5 to 187.5 ns and 237.5 ns) and changes 0.2 ns after the rise before, as every input
vclk clk_s 0 pulse(0 {vdd} 12.45n 100p 100p 12.4n 25n)
rclk clk_s clk 200
vwe we_s 0 pwl(0 {vdd} 187.65n {vdd} 187.75n 0 212.65n 0 212.75n {vdd} 237.65n {vdd} 237.75n 0)
rwe we_s we 1k
* the core's clocks from its own clk_gate (design review F6): CLKB for the input latches, WCLK for the
* wordline and bitline drivers, WDG for the data latches; WE and SEARCH (never asked) through in_latch
xlwe vdd 0 we clkb wel welb in_latch
xlsr vdd 0 0 clkb srl srlb in_latch
xcg vdd 0 clk 0 we 0 wel welb srl pdb clkb clkc clks wclk wdg kg kgb clk_gate
* the core's other loads on these nets: the 15 other columns' bitline drivers (idle data, their bitlines
* on 20 fF each), and the SPICE level's estimated wires (10 fF on WCLK, WDG, KG, KGB, PDB)
.subckt blload vdd wdg wclk
xb vdd 0 wdg wclk 0 0 a ab b bb bl_driver
ca a 0 20f
cab ab 0 20f
cb b 0 20f
cbb bb 0 20f
.ends
xbld1 vdd wdg wclk blload
xbld2 vdd wdg wclk blload
xbld3 vdd wdg wclk blload
xbld4 vdd wdg wclk blload
xbld5 vdd wdg wclk blload
xbld6 vdd wdg wclk blload
xbld7 vdd wdg wclk blload
xbld8 vdd wdg wclk blload
xbld9 vdd wdg wclk blload
xbld10 vdd wdg wclk blload
xbld11 vdd wdg wclk blload
xbld12 vdd wdg wclk blload
xbld13 vdd wdg wclk blload
xbld14 vdd wdg wclk blload
xbld15 vdd wdg wclk blload
cwclk wclk 0 10f
cwdg wdg 0 10f
ckg kg 0 10f
ckgb kgb 0 10f
cpdb pdb 0 10f
* write inputs: WE above; WADDR, WD, WX through 1 kohm, 100 ps edges. Cycles:
*   1: w3<-1, 2: w4<-0, 3: w5<-X, 4: w6<-1, 5: w9<-0, 6: w12<-X,
*   7: w10<-0, 8: w10<-X, 9: no write (WE=0, WADDR=7, value 1), 10: w0<-0, 11: no write (WE=0, WADDR=7, value 1)
va0 a0_s 0 pwl(0 {vdd} 12.65n {vdd} 12.75n 0 37.65n 0 37.75n {vdd} 62.65n {vdd} 62.75n 0 87.65n 0 87.75n {vdd} 112.65n {vdd} 112.75n 0 187.65n 0 187.75n {vdd} 212.65n {vdd} 212.75n 0 237.65n 0 237.75n {vdd})
ra0 a0_s a0 1k
va1 a1_s 0 pwl(0 {vdd} 12.65n {vdd} 12.75n 0 62.65n 0 62.75n {vdd} 87.65n {vdd} 87.75n 0 137.65n 0 137.75n {vdd} 212.65n {vdd} 212.75n 0 237.65n 0 237.75n {vdd})
ra1 a1_s a1 1k
va2 a2_s 0 pwl(0 0 12.65n 0 12.75n {vdd} 87.65n {vdd} 87.75n 0 112.65n 0 112.75n {vdd} 137.65n {vdd} 137.75n 0 187.65n 0 187.75n {vdd} 212.65n {vdd} 212.75n 0 237.65n 0 237.75n {vdd})
ra2 a2_s a2 1k
va3 a3_s 0 pwl(0 0 87.65n 0 87.75n {vdd} 187.65n {vdd} 187.75n 0)
ra3 a3_s a3 1k
vwd wd_s 0 pwl(0 {vdd} 12.65n {vdd} 12.75n 0 62.65n 0 62.75n {vdd} 87.65n {vdd} 87.75n 0 187.65n 0 187.75n {vdd} 212.65n {vdd} 212.75n 0 237.65n 0 237.75n {vdd})
rwd wd_s wd 1k
vwx wx_s 0 pwl(0 0 37.65n 0 37.75n {vdd} 62.65n {vdd} 62.75n 0 112.65n 0 112.75n {vdd} 137.65n {vdd} 137.75n 0 162.65n 0 162.75n {vdd} 187.65n {vdd} 187.75n 0)
rwx wx_s wx 1k

* ---------------------------------------------------------------- column
xl0 vdd 0 a0 clkb q0 qb0 in_latch
xl1 vdd 0 a1 clkb q1 qb1 in_latch
xl2 vdd 0 a2 clkb q2 qb2 in_latch
xl3 vdd 0 a3 clkb q3 qb3 in_latch
xbl vdd 0 wdg wclk wd wx bla blab blb blbb bl_driver
xw0 vdd 0 wclk qb0 qb1 qb2 qb3 0 wl0 wl_driver
xw1 vdd 0 wclk q0 qb1 qb2 qb3 0 wl1 wl_driver
xw2 vdd 0 wclk qb0 q1 qb2 qb3 0 wl2 wl_driver
xw3 vdd 0 wclk q0 q1 qb2 qb3 0 wl3 wl_driver
xw4 vdd 0 wclk qb0 qb1 q2 qb3 0 wl4 wl_driver
xw5 vdd 0 wclk q0 qb1 q2 qb3 0 wl5 wl_driver
xw6 vdd 0 wclk qb0 q1 q2 qb3 0 wl6 wl_driver
xw7 vdd 0 wclk q0 q1 q2 qb3 0 wl7 wl_driver
xw8 vdd 0 wclk qb0 qb1 qb2 q3 0 wl8 wl_driver
xw9 vdd 0 wclk q0 qb1 qb2 q3 0 wl9 wl_driver
xw10 vdd 0 wclk qb0 q1 qb2 q3 0 wl10 wl_driver
xw11 vdd 0 wclk q0 q1 qb2 q3 0 wl11 wl_driver
xw12 vdd 0 wclk qb0 qb1 q2 q3 0 wl12 wl_driver
xw13 vdd 0 wclk q0 qb1 q2 q3 0 wl13 wl_driver
xw14 vdd 0 wclk qb0 q1 q2 q3 0 wl14 wl_driver
xw15 vdd 0 wclk q0 q1 q2 q3 0 wl15 wl_driver
* wire: ~15 fF on each WL, ~20 fF on each bitline
cw0 wl0 0 15f
cw1 wl1 0 15f
cw2 wl2 0 15f
cw3 wl3 0 15f
cw4 wl4 0 15f
cw5 wl5 0 15f
cw6 wl6 0 15f
cw7 wl7 0 15f
cw8 wl8 0 15f
cw9 wl9 0 15f
cw10 wl10 0 15f
cw11 wl11 0 15f
cw12 wl12 0 15f
cw13 wl13 0 15f
cw14 wl14 0 15f
cw15 wl15 0 15f
cbla bla 0 20f
cblab blab 0 20f
cblb blb 0 20f
cblbb blbb 0 20f
* cells: own supply (vcd) and return (vcs, which also takes what the bitlines leak into them);
* SL = SLB = 0, ML to VSS through vml
xc0 vddc vssc wl0 bla blab blb blbb 0 0 ml tcam_cell
xc1 vddc vssc wl1 bla blab blb blbb 0 0 ml tcam_cell
xc2 vddc vssc wl2 bla blab blb blbb 0 0 ml tcam_cell
xc3 vddc vssc wl3 bla blab blb blbb 0 0 ml tcam_cell
xc4 vddc vssc wl4 bla blab blb blbb 0 0 ml tcam_cell
xc5 vddc vssc wl5 bla blab blb blbb 0 0 ml tcam_cell
xc6 vddc vssc wl6 bla blab blb blbb 0 0 ml tcam_cell
xc7 vddc vssc wl7 bla blab blb blbb 0 0 ml tcam_cell
xc8 vddc vssc wl8 bla blab blb blbb 0 0 ml tcam_cell
xc9 vddc vssc wl9 bla blab blb blbb 0 0 ml tcam_cell
xc10 vddc vssc wl10 bla blab blb blbb 0 0 ml tcam_cell
xc11 vddc vssc wl11 bla blab blb blbb 0 0 ml tcam_cell
xc12 vddc vssc wl12 bla blab blb blbb 0 0 ml tcam_cell
xc13 vddc vssc wl13 bla blab blb blbb 0 0 ml tcam_cell
xc14 vddc vssc wl14 bla blab blb blbb 0 0 ml tcam_cell
xc15 vddc vssc wl15 bla blab blb blbb 0 0 ml tcam_cell
* contents before the writes (word: value): 0:1, 1:0, 2:X, 3:0, 4:1, 5:1, 6:X, 7:0, 8:1, 9:X, 10:1, 11:X, 12:0, 13:1, 14:0, 15:X
.ic v(xc0.a)={vdd} v(xc0.ab)=0 v(xc0.b)=0 v(xc0.bb)={vdd}
.ic v(xc1.a)=0 v(xc1.ab)={vdd} v(xc1.b)={vdd} v(xc1.bb)=0
.ic v(xc2.a)=0 v(xc2.ab)={vdd} v(xc2.b)=0 v(xc2.bb)={vdd}
.ic v(xc3.a)=0 v(xc3.ab)={vdd} v(xc3.b)={vdd} v(xc3.bb)=0
.ic v(xc4.a)={vdd} v(xc4.ab)=0 v(xc4.b)=0 v(xc4.bb)={vdd}
.ic v(xc5.a)={vdd} v(xc5.ab)=0 v(xc5.b)=0 v(xc5.bb)={vdd}
.ic v(xc6.a)=0 v(xc6.ab)={vdd} v(xc6.b)=0 v(xc6.bb)={vdd}
.ic v(xc7.a)=0 v(xc7.ab)={vdd} v(xc7.b)={vdd} v(xc7.bb)=0
.ic v(xc8.a)={vdd} v(xc8.ab)=0 v(xc8.b)=0 v(xc8.bb)={vdd}
.ic v(xc9.a)=0 v(xc9.ab)={vdd} v(xc9.b)=0 v(xc9.bb)={vdd}
.ic v(xc10.a)={vdd} v(xc10.ab)=0 v(xc10.b)=0 v(xc10.bb)={vdd}
.ic v(xc11.a)=0 v(xc11.ab)={vdd} v(xc11.b)=0 v(xc11.bb)={vdd}
.ic v(xc12.a)=0 v(xc12.ab)={vdd} v(xc12.b)={vdd} v(xc12.bb)=0
.ic v(xc13.a)={vdd} v(xc13.ab)=0 v(xc13.b)=0 v(xc13.bb)={vdd}
.ic v(xc14.a)=0 v(xc14.ab)={vdd} v(xc14.b)={vdd} v(xc14.bb)=0
.ic v(xc15.a)=0 v(xc15.ab)={vdd} v(xc15.b)=0 v(xc15.bb)={vdd}

* ---------------------------------------------------------------- measure
.control
set num_threads=1
save v(vdd) i(vcs) i(vcd)
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(wl{$w}) v(xc{$w}.a) v(xc{$w}.ab) v(xc{$w}.b) v(xc{$w}.bb)
end
* the step bounded to 10 ps: write_margin_ns is a few hundred picoseconds, judged to a few (design notes, 33)
tran 10p 275n
let n = length(time) - 1
let vd = v(vdd)[n]
let vh = vd/2
* each write: WL rise (50%) to the crossing of each half that flips; node crossing to WL fall (50%)
* writes in order: CLK rise (s), word, 1 where half A / half B flips
compose tk values 12.5e-9 37.5e-9 62.5e-9 87.5e-9 112.5e-9 137.5e-9 162.5e-9 187.5e-9 237.5e-9
compose ww values 3 4 5 6 9 12 10 10 0
compose fa values 1 1 1 1 0 0 1 0 1
compose fb values 1 1 0 0 1 1 1 1 1
let write_margin_ns = -1
let write_slack_ns = 1e3
foreach i 0 1 2 3 4 5 6 7 8
  let wv = ww[$i]
  set w = $&wv
  let t1 = tk[$i] - 1n
  let t2 = tk[$i] + 14n
  let twr = -1
  let twf = -1
  meas tran twr when v(wl{$w})=$&vh rise=1 from=$&t1 to=$&t2
  meas tran twf when v(wl{$w})=$&vh fall=1 from=$&t1 to=$&t2
  if twr lt 0 or twf lt 0
    echo wl$w did not pulse after $&t1 s
    let write_margin_ns = 99
    let write_slack_ns = -99
  end
  foreach h a b
    let fl = f{$h}[$i]
    if fl gt 0
      let d = v(xc{$w}.{$h}) - v(xc{$w}.{$h}b)
      let tx = -1
      meas tran tx when d=0 cross=1 from=$&t1 to=$&t2
      if tx lt 0
        echo half $h of word $w did not flip after $&t1 s
        let tx = twf + 99n
      end
      if (tx - twr)*1e9 gt write_margin_ns
        let write_margin_ns = (tx - twr)*1e9
      end
      if (twf - tx)*1e9 lt write_slack_ns
        let write_slack_ns = (twf - tx)*1e9
      end
    end
  end
end
* final contents: a node is right within 20% of the supply of its value
compose ea values 0 0 0 1 0 0 1 0 1 0 0 0 0 1 0 0
compose eb values 1 1 0 0 1 0 0 1 0 1 0 0 0 0 1 0
* ea, eb: expected A and B per word; wr: 1 for a written word (write_errors), 0 for a held one (hold_errors)
compose wr values 1 0 0 1 1 1 1 0 0 1 1 0 1 0 0 0
let write_errors = 0
let hold_errors = 0
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let e = (abs(v(xc{$w}.a)[n] - vd*ea[$w]) gt 0.2*vd) + (abs(v(xc{$w}.ab)[n] - vd*(1 - ea[$w])) gt 0.2*vd)
  let e = e + (abs(v(xc{$w}.b)[n] - vd*eb[$w]) gt 0.2*vd) + (abs(v(xc{$w}.bb)[n] - vd*(1 - eb[$w])) gt 0.2*vd)
  let e = e gt 0
  let write_errors = write_errors + e*wr[$w]
  let hold_errors = hold_errors + e*(1 - wr[$w])
end
* hold current of the 16 cells (32 halves), WL low and bitlines high, from 14 ns after the last write
meas tran ivss avg i(vcs) from=264n to=274n
meas tran ivdd avg i(vcd) from=264n to=274n
let cell_leak_na = ivss*1e9/32
let cell_leak_vdd_na = ivdd*1e9/32
print write_errors hold_errors write_margin_ns write_slack_ns cell_leak_na cell_leak_vdd_na
.endc
.end
