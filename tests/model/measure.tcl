# Tests of benches/model/measure.tcl on the cases in tests/cases/model

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches model measure.tcl]
set cases [file join $root tests cases model]

source [file join [file dirname [file dirname [file normalize [info script]]]] check.tcl]
proc near {value want} {
    expr {abs($value - $want) <= 1e-6 * max(abs($want), 1e-30)}
}

# logs: a header of '# names:' and '# expect:' lines, then the simulator's text
foreach path [lsort [glob -directory $cases *.log]] {
    set name [file rootname [file tail $path]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    regexp {(?n)^# names: (.*)$} $text -> names
    if {![regexp {(?n)^# expect: (.*)$} $text -> expect]} {
        check $name 0 "the case has no expect line"
        continue
    }
    if {[string match spice_* $name]} {
        set status [catch {spice_figures $text $names} result]
    } elseif {$names eq ""} {
        set status [catch {dict create t_start_us [icarus_start $text]} result]
    } else {
        set status [catch {
            set result [dict create]
            foreach figure_name $names {
                dict set result $figure_name [icarus_figure $text $figure_name]
            }
            set result
        } result]
    }
    if {$expect eq "fail"} {
        check $name [expr {$status != 0}] "no error, gave $result"
        continue
    }
    set ok [expr {$status == 0}]
    foreach pair $expect {
        lassign [split $pair =] key want
        if {!$ok || ![dict exists $result $key] || ![near [dict get $result $key] $want]} {
            set ok 0
        }
    }
    check $name $ok "gave $result, expected $expect"
}

# fits: one call a line
set channel [open [file join $cases fits.txt]]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    if {[regexp {^\s*(#|$)} $line]} continue
    lassign [split [string map {-> \x01} $line] \x01] call want
    set name "fits.txt:$number [lindex $call 0]"
    set status [catch {{*}$call} result]
    if {[string trim $want] eq "fail"} {
        check $name [expr {$status != 0}] "no error, gave $result"
        continue
    }
    set ok [expr {$status == 0 && [llength $result] == [llength $want]}]
    foreach value $result expected $want {
        if {!$ok || ![near $value $expected]} {
            set ok 0
        }
    }
    check $name $ok "gave $result, expected $want"
}
close $channel

# the bench itself, outside signoff: no corner, no netlist, so it must stop
set saved [array get env SIGNOFF_*]
foreach {key value} $saved {
    unset env($key)
}
set status [catch {exec tclsh [file join $root benches model model.tcl] 2>@1} output options]
set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
check bench_outside_signoff [expr {$code == 2}] "exit $code: $output"
array set env $saved

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
