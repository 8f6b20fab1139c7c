#!/usr/bin/env tclsh
# clock_sweep.tcl: the shortest CLK period at which searches are still right, on the search_delay bench
# (compare-only core). Run by `make clock-sweep`, outside CI.
#
#   tclsh tools/clock_sweep.tcl write OUTDIR PERIOD...
#       For each period (ns), copies of benches/search_delay.sp, its stimulus and its expected vectors
#       with every cycle of that period, 50 % high, into OUTDIR (clk_pPERIOD.sp, .stim, .expect; '.'
#       written 'p'), and OUTDIR/tenon_match.toml: the project's configuration with one [[bench]] a
#       period, whose post is the check below. Prints the bench names.
#   tclsh tools/clock_sweep.tcl check EXPECT NAME
#       Run as a bench's post (SIGNOFF_DIR set): the wrong MATCH bits and VALID of every search cycle of
#       EXPECT in $SIGNOFF_DIR/NAME.dat, counted by tools/check_match.py; prints errors = N,
#       cases = C (search cycles checked) and right_cases = R (cycles with all 16 bits and VALID right).
#
# Times are moved cycle by cycle: the bench's cycles are 25 ns from the first CLK rise at 20 ns. An event
# in the first 12.5 ns of a cycle (CLK's rise, the inputs 0.2 ns after it) keeps its time from the rise;
# CLK's fall (12.5 and 12.6 ns) moves to half the new period; an event later in the cycle (KEY and KMASK
# 0.5 ns before the next rise, a check 0.3 ns before it) keeps its time to the next rise. Times before the
# first rise stay. The deck's check instants move the same way; .tran's step does not. The deck's own
# decisions and delay measures are left out of a copy (the post counts right searches).
# A missing input, a deck or stimulus not laid out as expected, or a period under 2 ns fails.

set T0 20.0
set P0 25.0

proc fail {msg} { puts stderr "clock_sweep: $msg"; exit 1 }
proc slurp {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set f [open $path r]; set t [read $f]; close $f; return $t
}
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# the time t (ns) of the 25 ns bench moved to a bench of period p (ns)
proc move {t p} {
    global T0 P0
    set p [expr {double($p)}]
    if {$t < $T0 - 1e-9} { return $t }
    set k [expr {int(floor(($t - $T0 + 1e-9) / $P0))}]
    set o [expr {$t - $T0 - $P0 * $k}]
    if {$o < $P0 / 2 - 1e-9} {
        set n [expr {$T0 + $p * $k + $o}]
    } elseif {$o < $P0 / 2 + 1.0} {
        set n [expr {$T0 + $p * $k + $p / 2 + ($o - $P0 / 2)}]
    } else {
        set n [expr {$T0 + $p * ($k + 1) + ($o - $P0)}]
    }
    return [format %.6g $n]
}

# every NUMBERn in text (a time in ns) replaced by the result of the command prefix fn applied to it
proc map_times {text fn} {
    set out {}
    set i 0
    foreach {m num} [regexp -all -inline -indices {(?:^|[^0-9a-zA-Z_.])([0-9]+(?:\.[0-9]+)?)n(?![a-zA-Z0-9])} $text] {
        lassign $num a b
        append out [string range $text $i [expr {$a - 1}]] [{*}$fn [string range $text $a $b]]
        set i [expr {$b + 1}]
    }
    append out [string range $text $i end]
    return $out
}

# every NUMBERn in text moved to period p
proc move_all {text p} { return [map_times $text [list apply {{p t} { move $t $p }} $p]] }

proc tag {p} { return clk_p[string map {. p} [format %g $p]] }

proc write_stim {text p} {
    set out {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "*"} {
            lappend out $line
        } else {
            lappend out [move_all $line $p]
        }
    }
    return [join $out \n]
}

proc write_deck {text p name outdir} {
    set stim {$ROOT/benches/search_delay.stim}
    if {[string first $stim $text] < 0} { fail "benches/search_delay.sp no longer includes its stimulus by that name" }
    if {![regexp -line {^\.tran (\S+) (\S+)$} $text -> step stop]} { fail "benches/search_delay.sp: no `.tran STEP STOP` line" }
    if {![regexp -line {^\.save .*$} $text save]} { fail "benches/search_delay.sp: no .save line" }
    if {[string first "\n.endc" $text] < 0} { fail "benches/search_delay.sp: no .endc" }
    set nets {v(vdd) v(clk) v(valid) v(xcore.sl15) v(xcore.sl0)}
    for {set i 0} {$i < 16} {incr i} { lappend nets v(match$i) }
    set text [string map [list $stim "\$ROOT/$outdir/$name.stim"] $text]
    set text [string map [list $save ".save [join $nets]"] $text]
    set text [string map [list ".tran $step $stop" ".tran $step [move_all $stop $p]"] $text]
    # the measure windows and check instants of the .control block
    set a [string first "\n.control" $text]
    set text [string range $text 0 $a][move_all [string range $text [expr {$a + 1}] end] $p]
    # the deck's decision check and delay measures go: a copy whose MATCH0 moves otherwise leaves a delay
    # measure empty, which voids the run in ngspice; the post counts the right cases instead
    if {![regexp -indices {\nif \(q2 < hi\)[^\n]*\n.*?\nend\n} $text span]} {
        fail "benches/search_delay.sp: no `if (q2 < hi) ... end` block of decisions and delays"
    }
    set text "[string range $text 0 [lindex $span 0]]* (the decisions and delays are left out of this copy: its post counts right searches)\n[string range $text [expr {[lindex $span 1] + 1}] end]"
    set wr "set wr_singlescale\nset wr_vecnames\nwrdata $name.dat [join [lsort -dictionary $nets]]\n"
    set e [string first "\n.endc" $text]
    return "[string range $text 0 $e]$wr[string range $text [expr {$e + 1}] end]"
}

proc write_expect {text p} {
    set out {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} { lappend out $line; continue }
        if {[llength $line] != 5} { fail "search_delay.expect: not `cycle kind t_start t_end vector`: $line" }
        lassign $line k kind a b v
        if {![string is double -strict $a] || ![string is double -strict $b]} { fail "search_delay.expect: $line" }
        lappend out "$k $kind [move $a $p] [move $b $p] $v"
    }
    return [join $out \n]
}

proc cmd_write {outdir periods} {
    foreach p $periods {
        if {![string is double -strict $p] || $p < 2} { fail "a period is a number of ns, 2 or more: $p" }
    }
    set deck [slurp benches/search_delay.sp]
    set stim [slurp benches/search_delay.stim]
    set expect [slurp benches/search_delay.expect]
    set conf [slurp signoff/tenon_match.toml]
    file mkdir $outdir
    append conf "\n# added by tools/clock_sweep.tcl\n"
    set names {}
    foreach p $periods {
        set name [tag $p]
        spit [file join $outdir $name.stim] [write_stim $stim $p]
        spit [file join $outdir $name.sp] [write_deck $deck $p $name $outdir]
        spit [file join $outdir $name.expect] [write_expect $expect $p]
        append conf "\[\[bench\]\]\nname = \"$name\"\ndeck = \"$outdir/$name.sp\"\n"
        append conf "post = \"tclsh tools/clock_sweep.tcl check $outdir/$name.expect $name\"\nminutes = 30\n\n"
        lappend names $name
    }
    spit [file join $outdir tenon_match.toml] $conf
    puts [join $names]
}

proc cmd_check {expect name} {
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set dat [file join $::env(SIGNOFF_DIR) $name.dat]
    set cases 0
    foreach line [split [slurp $expect] \n] {
        if {[lindex $line 1] eq "search"} { incr cases }
    }
    if {$cases == 0} { fail "$expect: no search cycle" }
    if {[catch {exec python3 tools/check_match.py $dat $expect 2>@1} out]} { fail "check_match: $out" }
    if {![regexp -line {^errors = ([0-9]+)$} $out -> errors]} { fail "check_match printed no count: $out" }
    set wrong [llength [regexp -all -inline -line {^# cycle [0-9]+ search:} $out]]
    foreach line [split $out \n] { if {[string index $line 0] eq "#"} { puts $line } }
    puts "errors = $errors"
    puts "cases = $cases"
    puts "right_cases = [expr {$cases - $wrong}]"
}

# sourced by tools/input_sweep.tcl for its procedures (::clock_sweep_lib set): no command is run
if {[info exists ::clock_sweep_lib]} return

switch -- [lindex $argv 0] {
    write {
        if {[llength $argv] < 3} { fail "usage: tclsh tools/clock_sweep.tcl write OUTDIR PERIOD..." }
        cmd_write [lindex $argv 1] [lrange $argv 2 end]
    }
    check {
        if {[llength $argv] != 3} { fail "usage: tclsh tools/clock_sweep.tcl check EXPECT NAME" }
        cmd_check [lindex $argv 1] [lindex $argv 2]
    }
    default { fail "usage: tclsh tools/clock_sweep.tcl write OUTDIR PERIOD... | check EXPECT NAME" }
}
