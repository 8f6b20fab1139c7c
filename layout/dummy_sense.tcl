# dummy_sense: the dummy word's first-segment sensor, drawn in Magic (sky130A).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dummy_sense.tcl
# writes build/layout/dummy_sense.mag and .gds. It is mlsa1 as drawn by mlsa1.tcl (same M1, switch,
# reset, N1 and set-reset latch, same places), with the pins DML1, STOP and STOPB, both output
# inverters twice as wide (two fingers each), and the linear lead on DML1 (design review R2): a
# cap_mim_m3_1 of 1.2 x 1.2 um in 2.14 um added at the left end, its top plate on DML1.
set cell dummy_sense
source [file join [file dirname [info script]] mlsa1.tcl]
