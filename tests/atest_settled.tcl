# Tests of benches/atest_settled.tcl on the logs in tests/cases/atest_settled

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches atest_settled.tcl]
set cases [file join $root tests cases atest_settled]
set passed 0
set failed 0

proc run {script log} {
    set status 0
    if {[catch {exec tclsh $script $log 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc check {name ok detail} {
    upvar passed passed failed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

foreach log [lsort [glob -directory $cases *.log]] {
    set name [file rootname [file tail $log]]
    set channel [open [file rootname $log].expect]
    set expect [string trim [read $channel]]
    close $channel
    lassign [run $script $log] status output

    if {[lindex $expect 0] eq "exit"} {
        check $name [expr {$status == [lindex $expect 1]}] "exit $status: $output"
    } elseif {$status != 0 || ![regexp {err_pct = (\S+)} $output -> value]} {
        check $name 0 "exit $status: $output"
    } else {
        set want [lindex $expect 1]
        check $name [expr {abs($value - $want) < 1e-3}] "err_pct $value, expected $want"
    }
}

# a log that does not exist
lassign [run $script [file join $cases no_such_run.log]] status output
check missing_file [expr {$status == 2}] "exit $status: $output"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
