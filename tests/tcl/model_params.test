# Tests of tools/model_params.tcl: a known copy, and a missing, garbled or empty fitted file, which must fail
# with nothing written.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tool [file join $root tools model_params.tcl]

# a scratch project: RUN/spec/model/CORNER/params.txt and an empty model/ to write into
proc scratch {files} {
    set d [file join [::tcltest::temporaryDirectory] mp[clock microseconds]]
    file mkdir [file join $d model]
    foreach {corner text} $files {
        file mkdir [file join $d run spec model $corner]
        set f [open [file join $d run spec model $corner params.txt] w]; puts -nonewline $f $text; close $f
    }
    return $d
}
proc runtool {dir args} {
    global tool
    set old [pwd]; cd $dir
    set rc [catch {exec tclsh $tool run {run X} {*}$args 2>@1} out]
    cd $old
    return [list $rc $out]
}
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

test copy-1 {the values are copied in order under a two-line header naming the run} -body {
    set d [scratch {ss_cold "# fitted\nkey_sl_ns 0.4151\n\nwake_ns 12.5\n"}]
    lassign [runtool $d ss_cold] rc out
    set t [slurp [file join $d model params_ss_cold.txt]]
    list $rc [lrange [split $t \n] 2 end] [string match "*run X*" [lindex [split $t \n] 1]]
} -result {0 {{key_sl_ns 0.4151} {wake_ns 12.5} {}} 1}

test missing-1 {a corner with no fitted file fails and writes nothing, not even the good corner} -body {
    set d [scratch {tt "a 1\n"}]
    lassign [runtool $d tt ff_hot] rc out
    list $rc [file exists [file join $d model params_tt.txt]] [string match "*no fitted file*" $out]
} -result {1 0 1}

test garbled-1 {a line that is not `name value` fails} -body {
    set d [scratch {tt "key_sl_ns 0.4\nwake_ns twelve\n"}]
    lassign [runtool $d tt] rc out
    list $rc [file exists [file join $d model params_tt.txt]]
} -result {1 0}

test empty-1 {a file of comments only fails} -body {
    set d [scratch {tt "# nothing\n"}]
    lindex [runtool $d tt] 0
} -result 1

cleanupTests
