# Tests of tools/input_sweep.tcl: the benches copied unchanged at their own 0.2 ns, known moved edges at
# 0.1 ns (hold side) and 24.8 ns (set-up side), and a bench laid out otherwise, a D out of range, or a
# missing file, which must fail.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tool [file join $root tools input_sweep.tcl]

proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
# a scratch project with the benches and the configuration the tool reads
proc scratch {} {
    global root
    set d [file join [::tcltest::temporaryDirectory] is[clock microseconds]]
    file mkdir [file join $d benches] [file join $d signoff]
    foreach f {search_delay.sp search_delay.stim search_delay.expect write_col.sp} {
        file copy [file join $root benches $f] [file join $d benches $f]
    }
    file copy [file join $root signoff tenon_match.toml] [file join $d signoff tenon_match.toml]
    return $d
}
proc runtool {dir args} {
    global tool
    set old [pwd]; cd $dir
    set rc [catch {exec tclsh $tool write out {*}$args 2>@1} out]
    cd $old
    return [list $rc $out]
}
proc line_of {text pattern} {
    foreach l [split $text \n] { if {[string match $pattern $l]} { return $l } }
    return ""
}

test same-1 {at 0.2 ns write_col is copied unchanged, and SEARCH adds only its fall 0.2 ns after cycle 4's rise} -body {
    set d [scratch]
    lassign [runtool $d 0.2] rc out
    list $rc $out \
        [expr {[slurp [file join $d benches write_col.sp]] eq [slurp [file join $d out write_d0p2.sp]]}] \
        [line_of [slurp [file join $d out search_d0p2.stim]] "Vsearch *"]
} -result {0 {search_d0p2 write_d0p2} 1 {Vsearch search_src 0 PWL(0n 0 20.2n 0 20.3n {vdd} 120.2n {vdd} 120.3n 0)}}

test moved-1 {at 0.1 ns (hold side) every write edge comes 0.1 ns sooner} -body {
    set d [scratch]
    lassign [runtool $d 0.1] rc out
    list $rc [line_of [slurp [file join $d out write_d0p1.sp]] "va3 *"] \
        [line_of [slurp [file join $d out search_d0p1.stim]] "Vsearch *"]
} -result {0 {va3 a3_s 0 pwl(0 0 87.55n 0 87.65n {vdd} 187.55n {vdd} 187.65n 0)} {Vsearch search_src 0 PWL(0n 0 20.1n 0 20.2n {vdd} 120.1n {vdd} 120.2n 0)}}

test moved-2 {at 24.8 ns (set-up side, 0.2 ns before the next rise), not 0.2 or 12.4} -body {
    set d [scratch]
    lassign [runtool $d 24.8] rc out
    list $rc [line_of [slurp [file join $d out write_d24p8.sp]] "va3 *"] \
        [line_of [slurp [file join $d out search_d24p8.stim]] "Vsearch *"]
} -result {0 {va3 a3_s 0 pwl(0 0 112.25n 0 112.35n {vdd} 212.25n {vdd} 212.35n 0)} {Vsearch search_src 0 PWL(0n 0 44.8n 0 44.9n {vdd} 144.8n {vdd} 144.9n 0)}}

test conf-1 {the configuration gets both benches of each D, the search one with its check} -body {
    set d [scratch]
    runtool $d 0.1 -0.1
    set c [slurp [file join $d out tenon_match.toml]]
    list [regexp -all {name = "(search|write)_d(0p1|m0p1)"} $c] [string match {*clock_sweep.tcl check out/search_dm0p1.expect search_dm0p1*} $c]
} -result {4 1}

test bad-1 {a write edge not 0.2 ns after a CLK rise fails} -body {
    set d [scratch]
    set f [file join $d benches write_col.sp]
    spit $f [string map {"va3 a3_s 0 pwl(0 0 87.65n" "va3 a3_s 0 pwl(0 0 87.95n"} [slurp $f]]
    lassign [runtool $d 0.1] rc out
    list $rc [string match "*not 0.2 ns after a CLK rise*" $out] [file exists [file join $d out tenon_match.toml]]
} -result {1 1 0}

test bad-2 {SEARCH laid out otherwise fails} -body {
    set d [scratch]
    set f [file join $d benches search_delay.stim]
    spit $f [string map {"20.2n 0 20.3n" "45.2n 0 45.3n"} [slurp $f]]
    lindex [runtool $d 0.1] 0
} -result 1

test bad-3 {a D out of range or not a number fails} -body {
    list [lindex [runtool [scratch] 26] 0] [lindex [runtool [scratch] -3] 0] [lindex [runtool [scratch] late] 0]
} -result {1 1 1}

test bad-4 {a missing bench fails} -body {
    set d [scratch]
    file delete [file join $d benches write_col.sp]
    lindex [runtool $d 0.1] 0
} -result 1

cleanupTests
