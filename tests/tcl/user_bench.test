# Tests of tools/user_bench.tcl's refusals: a corner with no parameter file and an unknown option fail
# before any simulation, with no `failures` line.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tool [file join $root tools user_bench.tcl]

test missing-params-1 {a corner with no parameter file fails with no failures line} -body {
    set rc [catch {exec tclsh $tool -out [file join [::tcltest::temporaryDirectory] ub] -corners {tt no_such_corner} 2>@1} out]
    list $rc [regexp -line {^failures = } $out] [string match "*no parameter file model/params_no_such_corner.txt*" $out]
} -result {1 0 1}

test bad-option-1 {an unknown option fails} -body {
    catch {exec tclsh $tool -nokit 1 2>@1} out
} -result 1

cleanupTests
