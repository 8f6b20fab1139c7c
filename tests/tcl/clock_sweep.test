# Tests of tools/clock_sweep.tcl: the bench copied unchanged at its own 25 ns period, known moved times at
# 12 and 24 ns (a halved period, the fall against the rise), the count of right search cycles with the wrong
# one first and last, and a missing, garbled or impossible input, which must fail.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tool [file join $root tools clock_sweep.tcl]

proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
proc scratch {} {
    set d [file join [::tcltest::temporaryDirectory] cs[clock microseconds]]
    file mkdir $d
    return $d
}
# the tool run from the project's root (it reads benches/ and signoff/ there)
proc runtool {args} {
    global tool root
    set old [pwd]; cd $root
    set rc [catch {exec tclsh $tool {*}$args 2>@1} out]
    cd $old
    return [list $rc $out]
}
# a body line of the stimulus or deck that holds `pattern`
proc line_of {text pattern} {
    foreach l [split $text \n] { if {[string match $pattern $l]} { return $l } }
    return ""
}

test same-1 {at the bench's own 25 ns the stimulus and the expected vectors are copied unchanged} -body {
    set d [scratch]
    lassign [runtool write $d 25] rc out
    set a [lrange [split [slurp [file join $root benches search_delay.stim]] \n] 1 end]
    set b [lrange [split [slurp [file join $d clk_p25.stim]] \n] 1 end]
    list $rc $out [expr {$a eq $b}] \
        [expr {[slurp [file join $root benches search_delay.expect]] eq [slurp [file join $d clk_p25.expect]]}]
} -result {0 clk_p25 1 1}

test moved-1 {at 12 ns: CLK's rise, its fall at half the period, the key 0.5 ns before the next rise} -body {
    set d [scratch]
    lassign [runtool write $d 12] rc out
    set s [slurp [file join $d clk_p12.stim]]
    list $rc [string trim [line_of $s "+ 44n *"]] [string trim [line_of [slurp [file join $d clk_p12.expect]] "2 search*"]]
} -result {0 {+ 44n 0 44.1n {vdd} 50n {vdd} 50.1n 0} {2 search 44 56 0x2499}}

test moved-2 {at 24 ns, not 12: a halved period is seen, and the fall lands at 12 ns from the rise, not 12.5} -body {
    set d [scratch]
    lassign [runtool write $d 24] rc out
    set s [slurp [file join $d clk_p24.stim]]
    string trim [line_of $s "+ 68n *"]
} -result {+ 68n 0 68.1n {vdd} 80n {vdd} 80.1n 0}

test moved-3 {the deck's check instants and windows move, .tran's step does not, and the run writes its data} -body {
    set d [scratch]
    lassign [runtool write $d 12] rc out
    set s [slurp [file join $d clk_p12.sp]]
    list [string trim [line_of $s ".tran *"]] [string trim [line_of $s "meas tran q2 *"]] \
        [string match "*wrdata clk_p12.dat *v(match15)*" $s] [expr {[string first "benches/search_delay.stim" $s] < 0}]
} -result {{.tran 0.5n 80n} {meas tran q2 find v(valid) at=55.7n} 1 1}

test conf-1 {each period's bench has the check as its post, and the copy drops the deck's delays} -body {
    set d [scratch]
    runtool write $d 12
    set c [slurp [file join $d tenon_match.toml]]
    set k [slurp [file join $d clk_p12.sp]]
    list [string match "*name = \"clk_p12\"*post = \"tclsh tools/clock_sweep.tcl check *clk_p12.expect clk_p12\"*" $c] \
        [string first "meas tran m2" $k] [string first "let delay_ns" $k] [string match "*wrdata clk_p12.dat*.endc*" $k]
} -result {1 -1 -1 1}

test period-1 {a period under 2 ns, or not a number, fails} -body {
    list [lindex [runtool write [scratch] 1.5] 0] [lindex [runtool write [scratch] fast] 0]
} -result {1 1}

# a wrdata file of two search cycles (10 to 20 ns, 20 to 30 ns), each sampled at 0.3 ns before its end
proc dat {dir name bits1 bits2 valid} {
    set head "time v(vdd) v(valid)"
    for {set i 0} {$i < 16} {incr i} { append head " v(match$i)" }
    set rows [list $head]
    foreach {t bits} [list 10e-9 $bits1 19e-9 $bits1 19.9e-9 $bits1 20e-9 $bits2 29e-9 $bits2 30e-9 $bits2] {
        set r "$t 1.8 $valid"
        for {set i 0} {$i < 16} {incr i} { append r " " [expr {($bits >> $i & 1) ? 1.8 : 0.0}] }
        lappend rows $r
    }
    spit [file join $dir $name.dat] [join $rows \n]\n
}
proc expect {dir} {
    set f [file join $dir x.expect]
    spit $f "# cycle kind t_start_ns t_end_ns expected_match_hex\n1 search 10 20 0x2499\n2 search 20 30 0x0402\n"
    return $f
}
proc check {dir name} {
    global tool root
    set old [pwd]; cd $root
    set rc [catch {exec env SIGNOFF_DIR=$dir tclsh $tool check [file join $dir x.expect] $name 2>@1} out]
    cd $old
    return [list $rc [regexp -all -inline -line {^(?:errors|cases|right_cases) = .*$} $out]]
}

test check-1 {every bit right: two right cases} -body {
    set d [scratch]; expect $d; dat $d r 0x2499 0x0402 1.8
    check $d r
} -result {0 {{errors = 0} {cases = 2} {right_cases = 2}}}

test check-2 {one bit wrong in the first cycle, then in the second: one right case each way} -body {
    set d [scratch]; expect $d
    dat $d a 0x2498 0x0402 1.8
    dat $d b 0x2499 0x0403 1.8
    list [check $d a] [check $d b]
} -result {{0 {{errors = 1} {cases = 2} {right_cases = 1}}} {0 {{errors = 1} {cases = 2} {right_cases = 1}}}}

test check-3 {VALID low: every bit of both cycles counts, no right case} -body {
    set d [scratch]; expect $d; dat $d v 0x2499 0x0402 0.0
    check $d v
} -result {0 {{errors = 32} {cases = 2} {right_cases = 0}}}

test check-4 {a missing data file fails} -body {
    set d [scratch]; expect $d
    lindex [check $d none] 0
} -result 1

test check-5 {a garbled data file fails} -body {
    set d [scratch]; expect $d
    spit [file join $d g.dat] "time v(vdd)\n1e-9 x\n"
    lindex [check $d g] 0
} -result 1

test check-6 {an expect file with no search cycle fails} -body {
    set d [scratch]; dat $d r 0x2499 0x0402 1.8
    spit [file join $d x.expect] "# nothing\n"
    lindex [check $d r] 0
} -result 1

cleanupTests
