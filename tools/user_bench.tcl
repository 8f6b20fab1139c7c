#!/usr/bin/env tclsh
# user_bench.tcl: a chip's own testbench of tenon_match (tests/logic/user_tb.sv) run as a chip team would:
# compiled alone and again with one more module (tests/logic/user_extra.sv), in Icarus 13 (iverilog on the
# PATH), in the distribution's Icarus 12 (/usr/bin/iverilog) and in Verilator 5 with --timing; every run
# takes the model's parameters at each fitted corner given. Run by the `user_bench` bench in
# signoff/tenon_match.toml and by `make user-bench`.
#
#   tclsh tools/user_bench.tcl [-out DIR] [-corners "tt ss_cold ..."]
#
# Prints one line a run (`SIM/VARIANT/CORNER: failures = N, checks = N`), then `runs = N` and
# `failures = N` (summed). A simulator that is missing or does not report its version as expected, a
# compile that fails, a run that exits non-zero or prints no `failures` and `checks` lines, or a run whose
# checks fall short of the bench's count fails the script (exit 1) with no `failures` line.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build user_bench]
set corners {tt ss_cold ff_hot sf_cold fs_hot}
foreach {k v} $argv {
    switch -- $k {
        -out { set out [file normalize $v] }
        -corners { set corners $v }
        default { puts stderr "user_bench: unknown option $k"; exit 2 }
    }
}
# the checks one run of user_tb makes (tests/logic/user_tb.sv): fewer means the bench stopped early
set CHECKS 205
set sources {model/tenon_match.sv rtl/sequencer.sv model/tenon_match_top.sv tests/logic/user_tb.sv}
set extra tests/logic/user_extra.sv

proc fail {msg} { puts stderr "user_bench: $msg"; exit 1 }

# run a command in the root, its output to a log; returns the output, fails on a non-zero exit
proc run {log args} {
    set rc [catch {exec -ignorestderr {*}$args 2>@1} text]
    set f [open $log w]; puts $f $text; close $f
    if {$rc} { fail "[lindex $args 0] failed (see $log)" }
    return $text
}

# the simulator's version, which must match pattern: Icarus answers -V (and exits non-zero with no
# input file), Verilator --version
proc version_of {cmd pattern} {
    foreach flag {-V --version} {
        catch {exec $cmd $flag 2>@1} v
        if {[regexp $pattern $v m]} { return $m }
    }
    fail "$cmd: not the expected simulator: [lindex [split $v \n] 0]"
}

set sims [list \
    icarus13 [auto_execok iverilog] {Icarus Verilog version 13\.[0-9]+} \
    icarus12 /usr/bin/iverilog      {Icarus Verilog version 12\.[0-9]+} \
    verilator [auto_execok verilator] {Verilator 5\.[0-9]+}]

file mkdir $out
cd $root
foreach c $corners {
    if {![file isfile model/params_$c.txt]} { fail "no parameter file model/params_$c.txt" }
}
set total 0
set runs 0
foreach {sim cmd pattern} $sims {
    if {$cmd eq "" || ![file executable [lindex $cmd 0]]} { fail "$sim: simulator not installed" }
    set cmd [lindex $cmd 0]
    puts "$sim: [version_of $cmd $pattern]"
    foreach variant {alone extra} {
        set srcs $sources
        set tops {user_tb}
        if {$variant eq "extra"} { lappend srcs $extra; lappend tops user_extra }
        set dir [file join $out $sim-$variant]
        file delete -force $dir; file mkdir $dir
        if {$sim eq "verilator"} {
            # Verilator takes one top: the extra module is then a second root it keeps with -Wno-MULTITOP
            set vargs [list --binary --timing -Wno-fatal -Wno-lint -Wno-style -Wno-MULTITOP -Mdir $dir -o sim]
            if {$variant eq "alone"} { lappend vargs --top-module user_tb }
            run [file join $dir compile.log] $cmd {*}$vargs {*}$srcs
            set exe [list [file join $dir sim]]
        } else {
            set sargs {}
            foreach t $tops { lappend sargs -s $t }
            run [file join $dir compile.log] $cmd -g2012 {*}$sargs -o [file join $dir sim.vvp] {*}$srcs
            set vvp [file join [file dirname $cmd] vvp]
            set exe [list $vvp -n [file join $dir sim.vvp]]
        }
        foreach c $corners {
            set text [run [file join $dir $c.log] {*}$exe +model_params=[file join $root model params_$c.txt]]
            if {![regexp -line {^failures = ([0-9]+)$} $text -> f] || ![regexp -line {^checks = ([0-9]+)$} $text -> n]} {
                fail "$sim/$variant/$c: no failures or checks line (see [file join $dir $c.log])"
            }
            if {$n < $CHECKS} { fail "$sim/$variant/$c: $n checks, the bench makes $CHECKS" }
            if {$variant eq "extra" && ![regexp -line {^user_extra: VALID rose} $text]} {
                fail "$sim/$variant/$c: the extra module did not run"
            }
            puts "$sim/$variant/$c: failures = $f, checks = $n"
            incr total $f
            incr runs
        }
    }
}
puts "runs = $runs"
puts "failures = $total"
