#!/usr/bin/env tclsh
# model_params.tcl: copy the model bench's fitted parameter files into model/params_CORNER.txt, one a
# corner, each headed by the run that fitted it. Run by `make model-params`.
#
#   tclsh tools/model_params.tcl RUN_DIR RUN_NAME CORNER...
#
# RUN_DIR is the --out folder of `signoff sim signoff/tenon_match.toml model`; its fitted files are
# RUN_DIR/spec/model/CORNER/params.txt. A missing file, one with no `name value` line, or a line that is
# not a comment and not `name value` fails, with nothing written for any corner.
proc fail {msg} { puts stderr "model_params: $msg"; exit 1 }

if {[llength $argv] < 3} { fail "usage: tclsh tools/model_params.tcl RUN_DIR RUN_NAME CORNER..." }
set run_dir [lindex $argv 0]
set run_name [lindex $argv 1]
set corners [lrange $argv 2 end]

set out {}
foreach corner $corners {
    set src [file join $run_dir spec model $corner params.txt]
    if {![file isfile $src]} { fail "no fitted file $src" }
    set f [open $src r]; set text [read $f]; close $f
    set body {}
    set n 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[llength $t] != 2 || ![string is double -strict [lindex $t 1]]} { fail "$src: not `name value`: $line" }
        lappend body $t
        incr n
    }
    if {$n == 0} { fail "$src: no parameter" }
    set head [list \
        "# tcam_core_model parameters at $corner. Generated: fitted by tools/model_fit.py in the model bench" \
        "# and copied here by tools/model_params.tcl (make model-params) from $src (run $run_name); do not edit."]
    lappend out $corner [join [concat $head $body] \n]\n
}
foreach {corner text} $out {
    set f [open [file join model params_$corner.txt] w]; puts -nonewline $f $text; close $f
    puts "model/params_$corner.txt"
}
