# mlsa2: second-segment sense of one word, drawn in Magic (sky130A), one row of 3.4 um.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mlsa2.tcl
# writes build/layout/mlsa2.mag and .gds.
#
# Left to right: the ML2 reset and Npass (MPASS) beside the ML2 pin; fire = NAND(STROBE, MLSO); the tail
# (two fingers of 1 um on one strip); the input pair; the latch (MXA, MXB over MNA, MNB on shared gates,
# the resets of OA, OB, pa, pb); the capture latch MQ/MQB; the MATCH inverter.
# The pair MPA/MPB (W 2 each, L 0.5 and 0.52) is two fingers of 1 um a side, common-centroid (A B B A) in two
# mirrored groups on diffusions of their own, with dummy poly stripes over field at the gates' pitch at
# both ends and between the groups (see below): no dummy device hangs on pa, pb, OA or OB.
# Rails VSS (bottom) and VDD (top) on metal1, cs on a metal1 bar over the strips; metal1 runs across
# the row, metal2 along it on tracks: 0.14 fire (0.585 at the NAND), 0.585 MQ, 1.01 pa under the pair,
# 1.325 MQB, 1.49 pb under the pair, 1.60 pa and pb in the latch and OA past it (1.70), 1.86 ML2 to
# the pair (2.25 at its pin), 2.135 OA, 2.52 pb over the latch, 2.80 OB, 3.26 ML2 over the VDD rail
# between the pair's A gates. VREF has a metal1 pad below pa's track.
set cell mlsa2

drc off
snap internal
cellname rename (UNNAMED) $cell
source [file join [file dirname [info script]] draw.tcl]

# a via1 with its pads, centred on x y; a metal2 track at y; a metal1 line at x
proc via {x y} {
  p via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  p m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  p m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc track {y x1 x2} {p m2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]}
proc vm1 {x y1 y2} {p m1 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2}
# mcon on a node's contact (left edge x) at y, with a 0.23 x 0.29 metal1 pad
proc nm1 {x y} {c17 mcon $x $y; p m1 [expr {$x - 0.03}] [expr {$y - 0.06}] [expr {$x + 0.20}] [expr {$y + 0.23}]}
# a dummy stripe of poly (L 0.5) over field from x, beside the pair's diffusion, tied to VDD; returns its
# right edge
proc dummy {x} {
  p poly $x 1.91 [expr {$x + 0.5}] 3.17
  c17 pc [expr {$x + 0.165}] 2.87
  p li [expr {$x + 0.165}] 2.79 [expr {$x + 0.335}] 3.36
  c17 mcon [expr {$x + 0.165}] 3.17
  return [expr {$x + 0.5}]
}


# ---------------------------------------------------------------- ML2 reset and Npass
# NMOS diffusion 0.36 to 0.78 (W 0.42); PMOS down from 3.04 (W 0.42 from 2.62, 0.84 from 2.20, 1 from 2.04)
taps 0.30
# VSS | MRST2 | ML2 | MPASS | ML1: the ML2 node between the reset and Npass, its pin beside it
p ndiff 0.82 0.36 2.04 0.78
p poly 1.09 0.23 1.24 0.91
p poly 1.62 0.23 1.77 1.40
p ndc 0.865 0.42 1.035 0.72; p li 0.865 0.34 1.035 0.80
p ndc 1.295 0.42 1.465 0.72; p li 1.295 0.34 1.465 0.80
p ndc 1.825 0.42 1.995 0.72; p li 1.825 0.34 1.995 0.80
tovss 0.865
# MLRST on the reset's gate, out to the left on li
pcon 0.94 1.06
p poly 0.89 0.98 1.24 1.31
p poly 1.09 0.90 1.24 1.0
p li 0.60 1.06 1.11 1.23
c17 mcon 0.62 1.06
p m1 0.56 1.0 0.85 1.29
# ML2 up to its track; ML1 on a stack at its node
nm1 1.295 0.50
vm1 1.38 0.70 2.1
via 1.38 2.25
stack 1.91 0.70

# ---------------------------------------------------------------- fire = NAND(STROBE, MLSO)
strip ndiff ndc 2.31 0.36 0.78 {{c VSn} {g 0.15 gTNB} {n 0.28} {g 0.15 gTNA} {c FIn}}
strip pdiff pdc 2.31 2.62 3.04 {{c VPa} {g 0.15 gTPB} {c FIp} {g 0.15 gTPA} {c VPb}}
tovss $P(VSn); tovdd $P(VPa); tovdd $P(VPb)
foreach g {gTNB gTNA} {p poly $P($g) 0.9 [expr {$P($g) + 0.15}] 2.5}
# MLSO: Npass's gate and the NAND's MLSO gates on one poly bar
p poly 1.62 1.36 [expr {$P(gTNB) + 0.15}] 1.69
c17 pc 2.09 1.44
p li 2.01 1.44 2.34 1.61
c17 mcon 2.09 1.44
p m1 2.03 1.38 2.32 1.67
# STROBE, out to the right on li
set x [expr {$P(gTNA) - 0.01}]
c17 pc $x 1.19
p poly [expr {$x - 0.05}] 1.11 [expr {$x + 0.22}] 1.44
p li [expr {$x - 0.08}] 1.19 [expr {$x + 0.60}] 1.36
c17 mcon [expr {$x + 0.43}] 1.19
p m1 [expr {$x + 0.37}] 1.13 [expr {$x + 0.66}] 1.42
set strobe [list [expr {$x + 0.37}] 1.13 [expr {$x + 0.66}] 1.42]
# fire: the PMOS drain down to the NMOS drain, and out on its track
stack [expr {$P(FIn) + 0.085}] 0.585
nm1 $P(FIp) 2.72
p m1 [expr {$P(FIp) - 0.03}] 0.425 [expr {$P(FIp) + 0.20}] 2.95
p m1 [expr {$P(FIp) - 0.03}] 0.425 [expr {$P(FIn) + 0.245}] 0.745

# ---------------------------------------------------------------- tail and input pair
# The tail's two fingers (W 1, gate fire) on one strip left of the pair, cs between them. The pair is
# common-centroid: two fingers of W 1 (L 0.5 for A, 0.52 for B) a side in two groups, each on its own diffusion (W 1, as
# tall as the tail's), the second the mirror of the first, so that the gates run A B B A and A's and
# B's centroids coincide:
#   VDD | MTAIL | cs | MTAIL | VDD   D   pa | A | cs | B | pb   D   pb | B | cs | A | pa   D
# Each group's two fingers share cs between them and have their drains at its ends. D is a dummy
# stripe of poly (L 0.5) over field (no device) tied to VDD, at the gates' pitch: every gate of the
# pair has another poly edge 0.345 away on each side (the cs nodes are 0.345 wide for it), and no
# dummy device hangs on any node. pa and pb have the same diffusion and neighbours: two end diffusions
# each, each between its own input's finger and a dummy stripe. Their contacts cover only the lower
# half of the diffusion (two cuts each), below the cs bar: their li stays short and clear of it.
set L 0.5
# MPB (VREF) at L 0.52: the latch's offset toward match cancelled (xschem/mlsa2.sch)
set LB 0.52
set x [strip pdiff pdc 3.70 2.04 3.04 {{c VT1} {g 0.15 gT1} {c cT} {g 0.15 gT2} {c VT2}}]
set x [dummy [expr {$x + 0.075}]]
set x [strip pdiff pdc [expr {$x + 0.075}] 2.04 3.04 \
  [list {c paL 2.61} [list g $L A1] {w s1 0.345} [list g $LB B1] {c pbL 2.61}]]
set x [dummy [expr {$x + 0.075}]]
set x [strip pdiff pdc [expr {$x + 0.075}] 2.04 3.04 \
  [list {c pbR 2.61} [list g $LB B2] {w s2 0.345} [list g $L A2] {c paR 2.61}]]
set xe [dummy [expr {$x + 0.075}]]
tovdd $P(VT1); tovdd $P(VT2)
foreach g {A1 A2} {set gx($g) [expr {$P($g) + $L / 2}]}
foreach g {B1 B2} {set gx($g) [expr {$P($g) + $LB / 2}]}
puts "$cell: pair centroids A [format %.3f [expr {($gx(A1) + $gx(A2)) / 2}]],\
  B [format %.3f [expr {($gx(B1) + $gx(B2)) / 2}]] um"
# the tail's gates joined under the strip and contacted under cs, down to fire
p poly $P(gT1) 1.52 [expr {$P(gT2) + 0.15}] 1.70
foreach g {gT1 gT2} {p poly $P($g) 1.52 [expr {$P($g) + 0.15}] 1.92}
pcon $P(cT) 1.45
c17 mcon $P(cT) 1.45
p m1 [expr {$P(cT) - 0.03}] 0.5 [expr {$P(cT) + 0.20}] 1.68
set xf [expr {$P(cT) + 0.085}]
via $xf 0.585
# each pair gate's poly goes on down under the strip as a neck of 0.33. The B gates (VREF) are joined
# on poly under the middle dummy, VREF contacted at the centre and down on li to its pad below pa's
# track; each A gate (ML2) reaches on poly under its drain's drop as the B join passes under pb's. ML2
# goes down from its pin to its track at 1.86 and on to the first A gate, and joins the two on metal2
# over the VDD rail, away from pa's and pb's tracks.
foreach g {A1 B1 B2 A2} {p poly [expr {$gx($g) - 0.165}] 1.55 [expr {$gx($g) + 0.165}] 1.965}
foreach {g d} {A1 paL A2 paR} {
  p poly [expr {min($P($g), $P($d))}] 1.55 [expr {max($P($g) + $L, $P($d) + 0.17)}] 1.70
  pcon [expr {$gx($g) - 0.085}] 1.62
  p li [expr {$gx($g) - 0.085}] 1.62 [expr {$gx($g) + 0.085}] 1.945
  stack $gx($g) 1.86
  p m2 [expr {$gx($g) - 0.07}] 1.86 [expr {$gx($g) + 0.07}] 3.33
}
p m2 1.31 1.79 1.45 2.25
track 1.86 1.31 [expr {$gx(A1) + 0.16}]
track 3.26 [expr {$gx(A1) - 0.07}] [expr {$gx(A2) + 0.07}]
p poly $gx(B1) 1.55 $gx(B2) 1.70
set xv [expr {($gx(B1) + $gx(B2)) / 2}]
pcon [expr {$xv - 0.085}] 1.40
p li [expr {$xv - 0.085}] 0.45 [expr {$xv + 0.085}] 1.40
stack $xv 0.61 m1
# cs: the tail's and the groups' contacts on a metal1 bar over the strips
foreach n {cT s1 s2} {c17 mcon $P($n) 2.72}
p m1 [expr {$P(cT) - 0.06}] 2.67 [expr {$P(s2) + 0.23}] 2.96
# pa and pb: metal1 down from each end diffusion's contact, below the cs bar, to the drain's track,
# pa's at 1.01 and pb's at 1.49 (see the latch)
foreach {n y} {paL 1.01 pbL 1.49 pbR 1.49 paR 1.01} {
  nm1 $P($n) 2.22
  vm1 [expr {$P($n) + 0.085}] $y 2.3
  via [expr {$P($n) + 0.085}] $y
}

# ---------------------------------------------------------------- the latch
# NMOS: pa | MRPA | VSS | MRA | OA | MNA | VSS | MNB | OB | MRB | VSS | MRPB | pb
# PMOS: OA | MXA | pa  and  pb | MXB | OB, MXA over MNA (gate OB), MXB over MNB (gate OA)
# (0.135 right of the pair's last dummy: pb's rise to the latch, before pa's, stands over that dummy,
# clear of ML2's last gate contact and of pa's last drop)
set xl [expr {$xe + 0.135}]
strip ndiff ndc $xl 0.36 0.78 {{c paN} {g 0.15 gRPA} {c VS1} {g 0.15 gRA} {c OAn} {g 0.15 gNA}
  {w VS2 0.81} {g 0.15 gNB} {c OBn} {g 0.15 gRB} {c VS3} {g 0.15 gRPB} {c pbN}}
strip pdiff pdc [expr {$P(gNA) - 0.27}] 2.20 3.04 {{c OAp} {g 0.15 gXA} {c paX}}
strip pdiff pdc [expr {$P(gNB) - 0.27}] 2.20 3.04 {{c pbX} {g 0.15 gXB} {c OBp}}
foreach n {VS1 VS2 VS3} {tovss $P($n)}
foreach g {gNA gNB} {p poly $P($g) 0.9 [expr {$P($g) + 0.15}] 2.1}
# OA and OB: metal1 columns NMOS to PMOS
foreach {n m} {OAn OAp OBn OBp} {
  nm1 $P($n) 0.50; nm1 $P($m) 2.40
  p m1 [expr {$P($n) - 0.03}] 0.44 [expr {$P($n) + 0.20}] 2.63
}
# cross-coupling on li: OA to the gate of MXB/MNB, OB to the gate of MXA/MNA
pcon [expr {$P(gNB) - 0.01}] 1.25
c17 mcon $P(OAn) 1.25
p li $P(OAn) 1.25 [expr {$P(gNB) + 0.16}] 1.42
pcon [expr {$P(gNA) - 0.01}] 1.70
c17 mcon $P(OBn) 1.70
p li [expr {$P(gNA) - 0.01}] 1.70 [expr {$P(OBn) + 0.17}] 1.87
# fire on the resets: MRPA+MRA and MRB+MRPB on poly bars, contacts over their VSS nodes
foreach {a b n} {gRPA gRA VS1 gRB gRPB VS3} {
  p poly $P($a) 0.89 [expr {$P($b) + 0.15}] 1.22
  pcon $P($n) 0.97 h
  c17 mcon $P($n) 0.97
  p m1 [expr {$P($n) - 0.03}] 0.5 [expr {$P($n) + 0.20}] 1.20
  via [expr {$P($n) + 0.085}] 0.585
}
# fire on its track: at 0.585 from the NAND to the tail, then low over the VSS rail, away from pa and
# pb, to the resets
track 0.585 [expr {$P(FIn) - 0.075}] [expr {$xf + 0.16}]
track 0.14 [expr {$xf - 0.07}] [expr {$P(VS3) + 0.155}]
foreach x [list $xf $P(VS1) $P(VS3)] {
  p m2 [expr {$x - 0.07}] 0.14 [expr {$x + 0.07}] 0.5
}
# pa and pb: in the latch, each node's two drains on metal1 columns to a link at 1.60, pa's from paN to
# paX and pb's from pbX to pbN, mirror images. The feeds from the pair keep apart from each other and
# from fire: pa's at 1.01 under the pair from its outer drops, up to its link before the latch; pb's at
# 1.49 from its inner drops, up just before pa's rise to 2.52, over pa's end and the latch's left half
# (clear of OA's via and track) to pbX. pa's feed is the longer under the pair, pb's in the latch;
# their heights are set so that signoff extract puts pa and pb within 1% of each other.
foreach n {paN paX pbX pbN} {
  if {[string index $n 2] eq "N"} {nm1 $P($n) 0.50; set y0 0.5} else {nm1 $P($n) 2.40; set y0 2.6}
  vm1 [expr {$P($n) + 0.085}] [expr {min(1.60, $y0)}] [expr {max(1.60, $y0)}]
  via [expr {$P($n) + 0.085}] 1.60
}
track 1.60 [expr {$P(pbX) - 0.075}] [expr {$P(pbN) + 0.245}]
set xk [expr {$P(paN) - 0.30}]
track 1.01 [expr {$P(paL) - 0.075}] [expr {$xk + 0.07}]
p m2 [expr {$xk - 0.07}] 0.94 [expr {$xk + 0.07}] 1.67
track 1.60 [expr {$xk - 0.07}] [expr {$P(paX) + 0.245}]
set xb [expr {$P(pbX) + 0.045}]
set xu [expr {$xk - 0.28}]
track 1.49 [expr {$P(pbL) - 0.075}] [expr {$xu + 0.07}]
p m2 [expr {$xu - 0.07}] 1.42 [expr {$xu + 0.07}] 2.59
track 2.52 [expr {$xu - 0.07}] $xb
via $xb 2.52
# OA and OB out to the capture latch
via [expr {$P(OAn) + 0.085}] 2.135
p m1 [expr {$P(OBn) - 0.03}] 2.40 [expr {$P(OBn) + 0.20}] 2.96
via [expr {$P(OBn) + 0.085}] 2.80

# ---------------------------------------------------------------- capture latch and MATCH
# MQ = NOR(OA, RSA.RSB, MQB) as one complex gate, its columns MQB, RSA, RSB | OA:
#   PMOS MQ | P4 | Qp2   Qp2 | P2 | Qp1 | P3 | Qp2   and   Qp1 | P1 | VDD (P2, P3 on a narrower strip)
#   NMOS VSS | N4 | MQ | N2 | Qx | N3 | VSS | N1 | MQ
# (0.35 clear of the latch, away from pb's column)
set xq [expr {$xl + 4.26}]
strip pdiff pdc $xq 2.20 3.04 {{c MQp} {g 0.15 c2} {c Qp2a}}
strip pdiff pdc [expr {$xq + 0.96}] 2.62 3.04 {{c Qp2c} {g 0.15 c3} {c Qp1y} {g 0.15 c4} {c Qp2b}}
strip pdiff pdc [expr {$xq + 2.35}] 2.20 3.04 {{c Qp1x} {g 0.15 c1} {c VDq}}
strip ndiff ndc $xq 0.36 0.78 {{c VSa} {g 0.15 c2n} {w MQb 0.81} {g 0.15 c3n} {n 0.28} {g 0.15 c4n}
  {w VSw 0.81} {g 0.15 c1n} {c MQc}}
tovss $P(VSa); tovss $P(VSw); tovdd $P(VDq)
foreach g {c1 c2} {p poly $P($g) 0.9 [expr {$P($g) + 0.15}] 2.1}
foreach g {c3 c4} {p poly $P($g) 0.9 [expr {$P($g) + 0.15}] 2.5}
# MQ: both NMOS drains and the PMOS drain (through li to the left) on the track at 0.585
stack [expr {$P(MQb) + 0.085}] 0.585
stack [expr {$P(MQc) + 0.085}] 0.585
set x [expr {$P(MQp) - 0.345}]
p li $x 2.18 [expr {$P(MQp) + 0.17}] 2.35
c17 mcon $x 2.18
p m1 [expr {$x - 0.03}] 0.5 [expr {$x + 0.20}] 2.41
via [expr {$x + 0.085}] 0.585
track 0.585 [expr {$x - 0.075}] [expr {$P(MQc) + 0.245}]
# Qp2 and Qp1 on metal1 over the PMOS strips
foreach n {Qp2a Qp2c Qp2b} {c17 mcon $P($n) 2.72}
p m1 [expr {$P(Qp2a) - 0.06}] 2.69 [expr {$P(Qp2b) + 0.23}] 2.92
p li $P(Qp1y) 2.22 [expr {$P(Qp1y) + 0.17}] 2.62
c17 mcon $P(Qp1y) 2.30; c17 mcon $P(Qp1x) 2.30
p m1 [expr {$P(Qp1y) - 0.06}] 2.27 [expr {$P(Qp1x) + 0.23}] 2.50
# MQB (from the NOR below) on the track at 1.325; RSA and RSB pins; OA from its track
set x [expr {$P(c2) - 0.01}]
pcon $x 1.24
stack [expr {$x + 0.085}] 1.325
set x [expr {$P(c3) - 0.01}]
pcon $x 1.75
c17 mcon $x 1.75
p m1 [expr {$x - 0.06}] 1.69 [expr {$x + 0.23}] 1.98
set rsa [list [expr {$x - 0.06}] 1.69 [expr {$x + 0.23}] 1.98]
set x [expr {$P(c4) - 0.01}]
pcon $x 1.24
c17 mcon $x 1.24
p m1 [expr {$x - 0.06}] 1.18 [expr {$x + 0.23}] 1.47
set rsb [list [expr {$x - 0.06}] 1.18 [expr {$x + 0.23}] 1.47]
set x [expr {$P(c1) - 0.01}]
pcon $x 1.62
stack [expr {$x + 0.085}] 1.70
set xo [expr {$P(Qp2b) + 0.36}]
track 2.135 [expr {$P(OAn) - 0.075}] [expr {$xo + 0.07}]
p m2 [expr {$xo - 0.07}] 1.63 [expr {$xo + 0.07}] 2.205
track 1.70 [expr {$xo - 0.07}] [expr {$x + 0.245}]

# MQB = NOR(MQ, OB) and MATCH = NOT MQB (two fingers each way):
#   PMOS MQB | P(MQ) | . | P(OB) | VDD | P | MATCH | P | VDD
#   NMOS MQB | N(MQ) | VSS | N(OB) | MQB    VSS | N | MATCH | N | VSS
set xm [expr {$xq + 3.31}]
strip pdiff pdc $xm 2.20 3.04 {{c MBp} {g 0.15 c5} {n 0.28} {g 0.15 c6} {w VDb 0.81} {g 0.15 c7}
  {c MTp} {g 0.15 c8} {c VDc}}
strip ndiff ndc $xm 0.36 0.78 {{c MBn} {g 0.15 c5n} {c VSf} {g 0.15 c6n} {c MBn2}}
strip ndiff ndc [expr {$P(c7) - 0.27}] 0.36 0.78 {{c VSg} {g 0.15 c7n} {c MTn} {g 0.15 c8n} {c VSh}}
foreach n {VDb VDc} {tovdd $P($n)}
foreach n {VSf VSg VSh} {tovss $P($n)}
foreach g {c5 c6 c7 c8} {p poly $P($g) 0.9 [expr {$P($g) + 0.15}] 2.1}
# MQB: metal1 from the PMOS drain to both NMOS drains, and up to its track
nm1 $P(MBn) 0.50; nm1 $P(MBp) 2.40; nm1 $P(MBn2) 0.50
p m1 [expr {$P(MBn) - 0.03}] 0.44 [expr {$P(MBn) + 0.20}] 2.63
p m1 [expr {$P(MBn) - 0.03}] 0.44 [expr {$P(MBn2) + 0.20}] 0.73
via [expr {$P(MBn) + 0.085}] 1.325
track 1.325 [expr {$P(c2) - 0.085}] [expr {$P(MBn) + 0.245}]
# MQ on li from the complex gate's NMOS drain to the NOR's gate
set x [expr {$P(c5) - 0.01}]
pcon $x 1.06
p li $P(MQc) 0.80 [expr {$P(MQc) + 0.17}] 1.23
p li $P(MQc) 1.06 [expr {$x + 0.17}] 1.23
# OB from its track over the PMOS strip down to the NOR's gate
set x [expr {$P(c6) - 0.01}]
pcon $x 1.62
c17 mcon $x 1.62
p m1 [expr {$x - 0.03}] 1.56 [expr {$x + 0.20}] 1.85
vm1 [expr {$x + 0.085}] 1.6 2.8
via [expr {$x + 0.085}] 2.80
track 2.80 [expr {$P(OBn) - 0.075}] [expr {$x + 0.245}]
# MATCH: both MQB fingers on a poly bar under the output column, fed on li from the NOR's drain
p poly $P(c7) 0.89 [expr {$P(c8) + 0.15}] 1.22
c17 pc $P(MTn) 0.97
p li $P(MBn2) 0.80 [expr {$P(MBn2) + 0.17}] 1.14
p li $P(MBn2) 0.97 [expr {$P(MTn) + 0.25}] 1.14
nm1 $P(MTn) 0.50; nm1 $P(MTp) 2.40
p m1 [expr {$P(MTn) - 0.03}] 0.44 [expr {$P(MTn) + 0.20}] 2.63

# ---------------------------------------------------------------- taps, wells, rails
set e [expr {$P(VDc) + 0.215}]
taps [expr {$e + 0.27}]
set w [expr {$e + 0.82}]
p nwell 0.12 1.86 [expr {$w - 0.12}] 3.40
p m1 0 0 $w 0.28
p m1 0 3.12 $w 3.40

# ---------------------------------------------------------------- pins
label_pin VDD m1 0 3.12 $w 3.40 1 bidirectional power
label_pin VSS m1 0 0 $w 0.28 2 bidirectional ground
label_pin VREF m1 [expr {$xv - 0.16}] 0.45 [expr {$xv + 0.16}] 0.77 3
label_pin MLRST m1 0.56 1.0 0.85 1.29 4
label_pin MLSO m1 2.03 1.38 2.32 1.67 5
label_pin STROBE m1 {*}$strobe 6
label_pin RSA m1 {*}$rsa 7
label_pin RSB m1 {*}$rsb 8
label_pin ML1 m2 1.75 0.54 2.07 0.86 9 bidirectional
label_pin ML2 m2 1.22 2.09 1.54 2.41 10 bidirectional
label_pin MATCH m1 [expr {$P(MTn) - 0.03}] 0.44 [expr {$P(MTn) + 0.20}] 2.63 11 output

# ---------------------------------------------------------------- check and write
finish $cell $w
