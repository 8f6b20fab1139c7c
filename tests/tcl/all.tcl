# Runs every tcltest file in tests/tcl; exits non-zero when any test fails or a file cannot run.
package require tcltest
set here [file dirname [file normalize [info script]]]
set tmp [file join $here .. .. build tcltest]
file delete -force $tmp; file mkdir $tmp
::tcltest::configure -testdir $here -tmpdir $tmp -singleproc 1
set ::failed 0
proc ::tcltest::cleanupTestsHook {} {
    if {$::tcltest::numTests(Failed) > 0} { set ::failed 1 }
}
::tcltest::runAllTests
exit $::failed
