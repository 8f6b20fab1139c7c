#!/usr/bin/env tclsh
# input_sweep.tcl: set-up and hold of SEARCH, WE, WADDR, WD and WX to the CLK rise. Run by
# `make input-sweep`, outside CI.
#
#   tclsh tools/input_sweep.tcl write OUTDIR D...
#
# D (ns) is when the inputs change after a CLK rise, 50 % to 50 %; the benches change them at 0.2 ns. An
# input that changes D after the rise that latched it has a hold of D and a set-up of 25 - D to the next
# rise (25 ns cycles), so small D are hold, large D set-up. For each D, into OUTDIR:
# - search_dD.sp, .stim, .expect: the search_delay bench (compare-only core; tools/clock_sweep.tcl's copy at
#   25 ns, which writes every MATCH bit and VALID) with SEARCH rising D after the first CLK rise (20 ns), so
#   25 - D before the first search's rise (cycle 1), and falling D after the last search's rise (cycle 4);
#   the post counts the search cycles with all 16 MATCH bits and VALID right (right_cases of cases);
# - write_dD.sp: the write_col bench (one column, its write periphery from the core's own clk_gate and
#   in_latch) with every change of WE, WADDR, WD and WX moved to D after its CLK rise; it prints
#   write_errors and hold_errors (the written and the other words' final contents);
# and tenon_match.toml, the project's configuration with one [[bench]] each. Prints the bench names.
# ('.' in D is written 'p', '-' 'm'.) A bench not laid out as this script expects, a D outside -2 to 25 ns
# or not a number, or a missing file fails, with nothing run.

set ::clock_sweep_lib 1
source [file join [file dirname [info script]] clock_sweep.tcl]

set SHIFT0 0.2       ;# when the benches change their inputs after a CLK rise (ns)

proc dtag {d} { return d[string map {. p - m} [format %g $d]] }

# every NUMBERn of text moved by dt (ns)
proc shift_all {text dt} { return [map_times $text [list apply {{dt t} { format %.6g [expr {$t + $dt}] }} $dt]] }

# the search_delay stimulus with SEARCH rising d after the CLK rise at 20 ns and falling d after the one at 120
proc search_stim {text d} {
    set old {Vsearch search_src 0 PWL(0n 0 20.2n 0 20.3n {vdd})}
    if {[string first $old $text] < 0} { fail "benches/search_delay.stim: SEARCH no longer rises once, 0.2 ns after the first CLK rise" }
    set dt [expr {$d - $::SHIFT0}]
    set t [list [expr {20.2 + $dt}] [expr {20.3 + $dt}] [expr {120.2 + $dt}] [expr {120.3 + $dt}]]
    set t [lmap x $t {format %.6g $x}]
    set new "Vsearch search_src 0 PWL(0n 0 [lindex $t 0]n 0 [lindex $t 1]n {vdd} [lindex $t 2]n {vdd} [lindex $t 3]n 0)"
    return [string map [list $old $new] $text]
}

# the write_col deck with every change of its write inputs moved from 0.2 ns to d after its CLK rise
proc write_deck_moved {text d} {
    if {![regexp -line {^vclk clk_s 0 pulse\(0 \{vdd\} 12.45n 100p 100p 12.4n 25n\)$} $text]} {
        fail "benches/write_col.sp: CLK is no longer a 25 ns pulse rising at 12.45 ns"
    }
    set dt [expr {$d - $::SHIFT0}]
    set out {}
    set seen 0
    foreach line [split $text \n] {
        if {[regexp {^(va[0-3]|vwd|vwx|vwe) } $line]} {
            # every edge must start 0.15 ns after a CLK rise's 50 % (12.5 + 25 k ns) and end 0.1 ns later
            foreach t [regexp -all -inline {[0-9]+(?:\.[0-9]+)?(?=n)} $line] {
                set o [expr {fmod($t - 12.5 + 250.0, 25.0)}]
                if {abs($o - 0.15) > 1e-6 && abs($o - 0.25) > 1e-6} {
                    fail "benches/write_col.sp: an edge at ${t}n is not 0.2 ns after a CLK rise: $line"
                }
            }
            set line [shift_all $line $dt]
            incr seen
        }
        lappend out $line
    }
    if {$seen != 7} { fail "benches/write_col.sp: $seen of the 7 write inputs (WADDR 0 to 3, WD, WX, WE) found" }
    return [join $out \n]
}

proc cmd_write_inputs {outdir ds} {
    foreach d $ds {
        if {![string is double -strict $d] || $d < -2 || $d > 25} { fail "D is a number of ns from -2 to 25: $d" }
    }
    set deck [slurp benches/search_delay.sp]
    set stim [slurp benches/search_delay.stim]
    set expect [slurp benches/search_delay.expect]
    set wcol [slurp benches/write_col.sp]
    set conf [slurp signoff/tenon_match.toml]
    append conf "\n# added by tools/input_sweep.tcl\n"
    file mkdir $outdir
    set names {}
    foreach d $ds {
        set s search_[dtag $d]
        set w write_[dtag $d]
        spit [file join $outdir $s.stim] [search_stim $stim $d]
        spit [file join $outdir $s.sp] [write_deck $deck 25 $s $outdir]
        spit [file join $outdir $s.expect] $expect
        spit [file join $outdir $w.sp] [write_deck_moved $wcol $d]
        append conf "\[\[bench\]\]\nname = \"$s\"\ndeck = \"$outdir/$s.sp\"\n"
        append conf "post = \"tclsh tools/clock_sweep.tcl check $outdir/$s.expect $s\"\nminutes = 30\n\n"
        append conf "\[\[bench\]\]\nname = \"$w\"\ndeck = \"$outdir/$w.sp\"\nmay_fail = \[\"twr\", \"twf\", \"tx\"\]\n\n"
        lappend names $s $w
    }
    spit [file join $outdir tenon_match.toml] $conf
    puts [join $names]
}

if {[lindex $argv 0] ne "write" || [llength $argv] < 3} { fail "usage: tclsh tools/input_sweep.tcl write OUTDIR D..." }
cmd_write_inputs [lindex $argv 1] [lrange $argv 2 end]
