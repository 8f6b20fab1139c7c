# mlsa1: first-segment sense of one word, drawn in Magic (sky130A), one row of 3.4 um.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mlsa1.tcl
# writes build/layout/mlsa1.mag and .gds. dummy_sense.tcl sets cell to dummy_sense and sources this
# script, so the dummy's M1, switch, reset, N1 and latch are these very shapes, in the same places
# with the same neighbours: every word races the dummy on equal terms, and only the lead (design
# review R2), the output inverters' fingers and the pin names differ.
#
# Left to right: the switch MSW (one finger of 1 um) at the ML1 end of one strip with M1 (4 fingers
# of 1 um, L 0.5), N1 and the ML1 reset under it; the precharge and keeper of SB; the output
# inverters. Rails VSS (bottom) and VDD (top) on metal1, taps inside the cell at both ends.
if {![info exists cell]} {set cell mlsa1}
set dummy [expr {$cell eq "dummy_sense"}]
array set pin [expr {$dummy ? {ML1 DML1 MLSO STOP MLSOB STOPB} : {ML1 ML1 MLSO MLSO MLSOB MLSOB}}]

drc off
snap internal
cellname rename (UNNAMED) $cell

# the dummy's lead takes ox at the left: every shape is drawn ox to the right of its place in mlsa1
set ox [expr {$dummy ? 2.14 : 0.0}]
source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- rows
# NMOS diffusion 0.36 to 0.78 (W 0.42); PMOS diffusion up to 3.04 (W 1 down to 2.04)
taps 0.30

# the switch and M1: ML1 | MSW | md | M1 | VDD | M1 | md | M1 | VDD | M1 | md
strip pdiff pdc 0.82 2.04 3.04 {{c ML1L} {g 0.15 g1} {c md1} {g 0.5 g2} {c V1} {g 0.5 g3} {c md2}
  {g 0.5 g4} {c V2} {g 0.5 g5} {c md3}}
tovdd $P(V1); tovdd $P(V2)
# md: the three nodes between M1 and the switch, on metal1 over the strip
foreach n {md1 md2 md3} {c17 mcon $P($n) 2.70}
p m1 [expr {$P(md1) - 0.06}] 2.67 [expr {$P(md3) + 0.23}] 2.90
# ML1: the switch's end of the strip, on a metal1 bar below md (out to N1's gate, below)
c17 mcon $P(ML1L) 2.22
# VBP: the four M1 gates on one poly bar under the strip, its contact under the middle md
p poly $P(g2) 1.555 [expr {$P(g5) + 0.5}] 1.965
c17 pc $P(md2) 1.635
p li [expr {$P(md2) - 0.09}] 1.635 [expr {$P(md2) + 0.26}] 1.805
c17 mcon $P(md2) 1.635
p m1 [expr {$P(md2) - 0.115}] 1.575 [expr {$P(md2) + 0.285}] 1.865
# CHGB: the switch's gate, a contact under the strip with its metal1 pad
set xc1 [expr {$P(g1) - 0.01}]
pcon $xc1 1.595
p poly $P(g1) 1.8 [expr {$P(g1) + 0.15}] 1.92
stack [expr {$xc1 + 0.085}] 1.68 m1

# N1 and the ML1 reset: SB | MN1 | VSS | MRST | ML1
strip ndiff ndc 3.37 0.36 0.78 {{c SBn} {g 0.15 gN1} {c VSn} {g 0.15 gRS} {c ML1n}}
tovss $P(VSn)
# MN1's gate on ML1: a contact under the metal1 that comes down from the ML1 bar, which also
# takes ML1 to the reset's drain
set x [expr {$P(gN1) - 0.01}]
pcon $x 1.06
p poly $P(gN1) 0.9 [expr {$P(gN1) + 0.15}] 1.0
c17 mcon $x 1.06
p m1 [expr {$x - 0.03}] 1.0 [expr {$x + 0.20}] 2.42
p m1 [expr {$P(ML1L) - 0.06}] 2.19 [expr {$x + 0.20}] 2.42
set ml1 [list [expr {$P(ML1L) - 0.06}] 2.19 [expr {$x + 0.20}] 2.42]
p m1 [expr {$x - 0.03}] 1.0 [expr {$P(ML1n) + 0.23}] 1.29
c17 mcon $P(ML1n) 0.50
p m1 [expr {$P(ML1n) - 0.03}] 0.44 [expr {$P(ML1n) + 0.20}] 1.29
p poly $P(gRS) 0.9 [expr {$P(gRS) + 0.15}] 1.0
# MLRST: the reset's gate, out to the right on li
set x [expr {$P(gRS) + 0.05}]
pcon $x 1.06
p li $x 1.06 [expr {$x + 0.83}] 1.23
c17 mcon [expr {$x + 0.63}] 1.06
p m1 [expr {$x + 0.57}] 1.0 [expr {$x + 0.86}] 1.29
set mlrst [list [expr {$x + 0.57}] 1.0 [expr {$x + 0.86}] 1.29]
# SB leaves on metal2 (0.515 to 0.655) to the keeper and the output inverter
stack [expr {$P(SBn) + 0.085}] 0.585

# precharge and keeper of SB: SB | MKS | kp | MKL (L 1.85) | VDD | MPRE | SB, and under it
# SB | MKN | kn | MKR | VSS, MKN under MKL's right end and MKR under MPRE (gate RUN, one poly). The high
# keeper is MKS (gate MLSO, L 0.15) in series with MKL (always on, gate VSS): as weak as one device at
# L 2, with its gate area off MLSO (design notes, 37).
set e [strip pdiff pdc 4.93 2.62 3.04 {{c SB1} {g 0.15 gKS} {n 0.28} {g 1.85 gKL} {c VB1} {g 0.15 gPa} {c SB2}}]
tovdd $P(VB1)
set xk [expr {$P(gPa) - 0.70}]
strip ndiff ndc $xk 0.36 0.78 {{c SBk} {g 0.15 gKN} {n 0.28} {g 0.15 gKR} {c VSk}}
tovss $P(VSk)
p poly $P(gKN) 0.9 [expr {$P(gKN) + 0.15}] 2.1
p poly $P(gKR) 0.9 [expr {$P(gKR) + 0.15}] 2.55
# MKS's gate down to MLSO's line (below); MKL's gate down on a poly tab, on li to VSS
p poly $P(gKS) 1.3 [expr {$P(gKS) + 0.15}] 2.55
set xg [expr {$P(gKL) + 0.5}]
p poly $xg 1.85 [expr {$xg + 0.33}] 2.55
pcon [expr {$xg + 0.08}] 1.95
p li [expr {$xg + 0.08}] 0.04 [expr {$xg + 0.25}] 2.03
c17 mcon [expr {$xg + 0.08}] 0.06
# SB: both PMOS ends on metal2 at the top, down to the line at the bottom, and the NMOS end
foreach n {SB1 SB2} {stack [expr {$P($n) + 0.085}] 2.81}
p m2 [expr {$P(SB1) - 0.075}] 2.74 [expr {$P(SB2) + 0.245}] 2.88
p m2 [expr {$P(SB1) + 0.015}] 0.515 [expr {$P(SB1) + 0.155}] 2.88
stack [expr {$P(SBk) + 0.085}] 0.585
# MLSO on the keepers' gates (MKN's and MKS's); RUN on the precharge's
pcon [expr {$P(gKN) - 0.01}] 1.2
c17 mcon [expr {$P(gKN) - 0.01}] 1.2
pcon [expr {$P(gKS) - 0.01}] 1.2
c17 mcon [expr {$P(gKS) - 0.01}] 1.2
set xr [expr {$P(gKR) - 0.01}]
pcon $xr 1.8
c17 mcon $xr 1.8
p m1 [expr {$xr - 0.07}] 1.72 [expr {$xr + 0.24}] 2.05

# ---------------------------------------------------------------- output inverters
# MLSO = NOT SB, MLSOB = NOT MLSO. The word's: MLSO | MO1 | VDD/VSS | MO2 | MLSOB (P 0.84, N 0.42).
# The dummy's are twice as wide, two fingers each: VDD | MO1 | STOP | MO1 | VDD | MO2 | STOPB | MO2 | VDD.
set xc [expr {$e + 0.27}]
if {!$dummy} {
  strip pdiff pdc $xc 2.20 3.04 {{c Op} {g 0.15 gO1} {c Vp} {g 0.15 gO2} {c Bp}}
  set e [strip ndiff ndc $xc 0.36 0.78 {{c On} {g 0.15 gO1n} {c Vn} {g 0.15 gO2n} {c Bn}}]
  tovdd $P(Vp); tovss $P(Vn)
  foreach g {gO1 gO2} {p poly $P($g) 0.9 [expr {$P($g) + 0.15}] 2.1}
  # SB on MO1's gate, from the metal2 line
  set x [expr {$P(gO1) - 0.01}]
  pcon $x 0.97 h
  p li $x 0.97 [expr {$x + 0.39}] 1.14
  stack [expr {$x + 0.305}] 1.055
  set sbx [expr {$x + 0.305}]
  # MLSO: the output column, MO2's gate on li
  set out $P(Op); set outb $P(Bp)
  set x [expr {$P(gO2) - 0.01}]
  pcon $x 1.55
  p li $out 1.55 [expr {$x + 0.17}] 1.72
  c17 mcon $out 1.55
} else {
  strip pdiff pdc $xc 2.20 3.04 {{c Vap} {g 0.15 gA} {c Op} {g 0.15 gB} {c Vbp} {g 0.15 gC} {c Bp}
    {g 0.15 gD} {c Vcp}}
  set e [strip ndiff ndc $xc 0.36 0.78 {{c Van} {g 0.15 gAn} {c On} {g 0.15 gBn} {c Vbn} {g 0.15 gCn}
    {c Bn} {g 0.15 gDn} {c Vcn}}]
  foreach n {Vap Vbp Vcp} {tovdd $P($n)}
  foreach n {Van Vbn Vcn} {tovss $P($n)}
  foreach g {gA gB gC gD} {p poly $P($g) 0.9 [expr {$P($g) + 0.15}] 2.1}
  # SB on both MO1 fingers: a poly bar under the output column, out to the right on li
  p poly $P(gA) 0.91 [expr {$P(gB) + 0.15}] 1.30
  c17 pc $P(On) 0.99
  p li [expr {$P(On) - 0.08}] 0.99 [expr {$P(Vbn) + 0.17}] 1.16
  stack [expr {$P(Vbn) + 0.085}] 1.075
  set sbx [expr {$P(Vbn) + 0.085}]
  # STOP: the output column, on li to both MO2 fingers, joined by a poly bar under the STOPB column
  set out $P(Op); set outb $P(Bp)
  set x [expr {$P(gC) - 0.01}]
  pcon $x 1.55
  p poly $P(gC) 1.47 [expr {$P(gD) + 0.15}] 1.80
  p li $out 1.55 [expr {$x + 0.17}] 1.72
  c17 mcon $out 1.55
}
# output columns on metal1, NMOS to PMOS
foreach n {On Op Bn Bp} {c17 mcon $P($n) [expr {[string index $n 1] eq "n" ? 0.50 : 2.40}]}
p m1 [expr {$out - 0.03}] 0.44 [expr {$out + 0.20}] 2.63
p m1 [expr {$outb - 0.03}] 0.44 [expr {$outb + 0.20}] 2.63
# MLSO from the output column to the keepers' gates
p m1 [expr {$P(gKS) - 0.07}] 1.17 [expr {$out + 0.20}] 1.40
# SB line on metal2, from N1's drain to MO1's gate
p m2 [expr {$P(SBn) - 0.075}] 0.515 [expr {$sbx + 0.16}] 0.655
p m2 [expr {$sbx - 0.16}] 0.515 [expr {$sbx + 0.16}] 1.1

# ---------------------------------------------------------------- taps, wells, rails
taps [expr {$e + 0.27}]
set w [expr {$e + 0.82}]
p nwell 0.12 1.86 [expr {$w - 0.12}] 3.40

# ---------------------------------------------------------------- the dummy's MIM lead
if {$dummy} {
  # CLEAD, cap_mim_m3_1 of 1.2 x 1.2 um, left of the switch's ML1 end in the lead's own width (ox):
  # a stack from the ML1 bar up to metal4 over the switch's contact, and a metal4 wire to the top
  # plate's contact, as short as the capm.11 spacing from the stack's metal3 allows (1.35); its metal3
  # bottom plate goes down to VSS at the cell's left end. As the kit's generator draws it: metal3
  # 0.14 around the cap, the contact 0.2 inside it.
  set xs [expr {$P(ML1L) + 0.085}]
  set y 2.305
  p via1 [expr {$xs - 0.13}] [expr {$y - 0.13}] [expr {$xs + 0.13}] [expr {$y + 0.13}]
  p m1 [expr {$xs - 0.16}] [expr {$y - 0.16}] [expr {$xs + 0.16}] [expr {$y + 0.16}]
  p m2 [expr {$xs - 0.16}] [expr {$y - 0.2}] [expr {$xs + 0.16}] [expr {$y + 0.2}]
  p via2 [expr {$xs - 0.14}] [expr {$y - 0.14}] [expr {$xs + 0.14}] [expr {$y + 0.14}]
  p m3 [expr {$xs - 0.25}] [expr {$y - 0.25}] [expr {$xs + 0.25}] [expr {$y + 0.25}]
  p via3 [expr {$xs - 0.16}] [expr {$y - 0.16}] [expr {$xs + 0.16}] [expr {$y + 0.16}]
  p m4 [expr {$xs - 0.2}] [expr {$y - 0.2}] [expr {$xs + 0.2}] [expr {$y + 0.2}]
  set x2 [expr {$xs - 1.60}]
  set x1 [expr {$x2 - 1.2}]
  p m3 [expr {$x1 - 0.14}] [expr {$y - 0.74}] [expr {$x2 + 0.14}] [expr {$y + 0.74}]
  p mimcap $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
  p mimcc [expr {$x1 + 0.2}] [expr {$y - 0.4}] [expr {$x2 - 0.2}] [expr {$y + 0.4}]
  p m4 [expr {$x1 + 0.195}] [expr {$y - 0.405}] [expr {$x2 - 0.195}] [expr {$y + 0.405}]
  p m4 [expr {$x2 - 0.2}] [expr {$y - 0.15}] $xs [expr {$y + 0.15}]
  # bottom plate to VSS: metal3 down the plate's left side, metal2, the rail
  set xv [expr {$x1 + 0.06}]
  p m3 [expr {$x1 - 0.14}] 0.52 [expr {$x1 + 0.26}] [expr {$y - 0.74}]
  p via2 [expr {$xv - 0.14}] 0.60 [expr {$xv + 0.14}] 0.88
  p m2 [expr {$xv - 0.2}] 0.0 [expr {$xv + 0.2}] 0.93
  p via1 [expr {$xv - 0.13}] 0.01 [expr {$xv + 0.13}] 0.27
}
p m1 [expr {-$ox}] 0 $w 0.28
p m1 [expr {-$ox}] 3.12 $w 3.40

# ---------------------------------------------------------------- pins
label_pin VDD m1 [expr {-$ox}] 3.12 $w 3.40 1 bidirectional power
label_pin VSS m1 [expr {-$ox}] 0 $w 0.28 2 bidirectional ground
label_pin VBP m1 [expr {$P(md2) - 0.115}] 1.575 [expr {$P(md2) + 0.285}] 1.865 3
label_pin CHGB m1 [expr {$xc1 - 0.075}] 1.52 [expr {$xc1 + 0.245}] 1.84 4
label_pin RUN m1 [expr {$xr - 0.07}] 1.72 [expr {$xr + 0.24}] 2.05 5
label_pin MLRST m1 {*}$mlrst 6
label_pin $pin(ML1) m1 {*}$ml1 7 bidirectional
label_pin $pin(MLSO) m1 [expr {$P(gKS) - 0.07}] 1.17 [expr {$out + 0.20}] 1.40 8 output
label_pin $pin(MLSOB) m1 [expr {$outb - 0.03}] 0.44 [expr {$outb + 0.20}] 2.63 9 output

# ---------------------------------------------------------------- check and write
finish $cell [expr {$w + $ox}]
