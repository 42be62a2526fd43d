# Tests of the report reading in flow/nicop_seq.tcl on the cases in tests/cases/flow
# Each case folder holds the flow's two reports and the routed netlist's two logs (or not), and
# expect: the figures, or "exit 1".

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root flow nicop_seq.tcl]

source [file join [file dirname [file normalize [info script]]] check.tcl]
foreach folder [lsort [glob -type d -directory [file join $root tests cases flow] *]] {
    set name [file tail $folder]
    set channel [open [file join $folder expect]]
    set expect [read $channel]
    close $channel

    set status 0
    if {[catch {exec tclsh $script --read $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }

    if {[lindex $expect 0] eq "exit"} {
        check $name [expr {$status == [lindex $expect 1]}] "exit $status, expected [lindex $expect 1]: $output"
        continue
    }
    if {$status != 0} {
        check $name 0 "exit $status: $output"
        continue
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line - figure value]} { dict set figures $figure $value }
    }
    set wrong {}
    foreach {figure value} $expect {
        if {![dict exists $figures $figure] || abs([dict get $figures $figure] - $value) > 1e-9} {
            lappend wrong "$figure [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : {missing}}], expected $value"
        }
    }
    check $name [expr {$wrong eq {}}] [join $wrong "; "]
}

puts "flow reports: $passed passed, $failed failed"
exit [expr {$failed > 0}]
