#!/usr/bin/env tclsh
# The sequencer through the kit's stock OpenROAD flow (sky130hd), RTL to routed GDS, with flow/config.mk.
#   tclsh flow/flow.tcl [WORK]      from the project's root; WORK defaults to build/seq/flow
# The flow writes logs/, objects/, reports/ and results/ under WORK and its output to WORK/flow.log;
# the script exits non-zero when the flow fails or leaves no routed netlist.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build seq flow]}]]
file mkdir $work

set ::env(SEQ_ROOT)  $root
set ::env(WORK_HOME) $work
set ::env(TMPDIR)    /tmp  ;# the flow's abc hangs with a long TMPDIR
if {![info exists ::env(NUM_CORES)]} { set ::env(NUM_CORES) [exec nproc] }

set start [clock seconds]
set rc [catch {exec make -C $work -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
                   >& [file join $work flow.log]} err]
set netlist [file join $work results sky130hd sequencer base 6_final.v]
puts "flow: [expr {[clock seconds] - $start}] s, log [file join $work flow.log]"
if {$rc || ![file exists $netlist]} {
    puts stderr "flow failed (see [file join $work flow.log]): $err"
    exit 1
}
