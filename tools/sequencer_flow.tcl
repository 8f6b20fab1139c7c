# The sequencer's flow figures: runs the kit's stock OpenROAD flow (flow/flow.tcl), then times the routed
# design at the slow and fast corners with the 5 % derate of flow/constraint.sdc and its extracted wires,
# and prints
#   setup_slack_ns    worst setup slack over both corners
#   hold_slack_ns     worst hold slack over both corners
#   route_violations  detailed-route violations left (the router's last count and its report)
# Run from the project's root:  openroad -no_init -no_splash -exit tools/sequencer_flow.tcl
# The flow's folder is $SEQ_FLOW_WORK, else $SIGNOFF_DIR/flow, else build/seq/flow. Anything missing or
# unread (the flow, the routed database, the router's log or report, a slack) ends the script with exit 1.
proc die {msg} { puts stderr "sequencer_flow: $msg"; exit 1 }

set root [pwd]
if {[info exists ::env(SEQ_FLOW_WORK)]} {
    set work $::env(SEQ_FLOW_WORK)
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build seq flow]
}
if {[catch {exec tclsh [file join $root flow flow.tcl] $work >@ stdout 2>@ stderr}]} { die "the flow failed" }

set res [file join $work results sky130hd sequencer base]
set rpt [file join $work reports sky130hd sequencer base]
set log [file join $work logs sky130hd sequencer base]
foreach f [list $res/6_final.odb $res/6_final.spef $rpt/5_route_drc.rpt $log/5_2_route.log] {
    if {![file exists $f]} { die "missing $f" }
}

# ---- timing: both corners in one session, the project's constraints, the routed wires
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $res/6_final.odb
read_sdc [file join $root flow constraint.sdc]
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef
set setup {}
set hold {}
foreach corner {slow fast} {
    set s [sta::worst_slack -max -corner $corner]
    set h [sta::worst_slack -min -corner $corner]
    if {![string is double -strict $s] || ![string is double -strict $h] || abs($s) > 1e3 || abs($h) > 1e3} {
        die "no timed path at the $corner corner (setup $s, hold $h)"
    }
    puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner $s $h]
    lappend setup $s
    lappend hold $h
}
report_checks -path_delay max -group_path_count 1 -format full_clock -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock -digits 3

# ---- routing: the router's last count must be in its log, and its report must agree
set fh [open $log/5_2_route.log]
set n_log {}
foreach line [split [read $fh] \n] {
    if {[regexp {Number of violations = (\d+)} $line -> n]} { set n_log $n }
}
close $fh
if {$n_log eq {}} { die "no violation count in $log/5_2_route.log" }
set fh [open $rpt/5_route_drc.rpt]
set n_rpt [regexp -all -line {^\s*violation type:} [read $fh]]
close $fh
if {$n_rpt != 0 && $n_rpt != $n_log} { puts "route: log says $n_log violations, report lists $n_rpt" }

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = [expr {max($n_log, $n_rpt)}]"
