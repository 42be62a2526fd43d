# Tests of benches/atest_settled.tcl on the cases in tests/cases/atest_settled

# A case's model line gives a first-order settling with a known answer: VOUT = v0 + slope * t and
#   dA/dt = (k * V - A) / tau + c * dV/dt,   A(0) = a0
# whose bounds and integrals over the bench's six 1 us intervals from 1.5 us have a closed form.
# drop and set lines then spoil the log; expect gives the figures or the exit code.

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches atest_settled.tcl]
set cases [file join $root tests cases atest_settled]
set work [file join $root build tests atest_settled]
file mkdir $work

proc log_lines {model} {
    dict with model {}
    set b [expr {1.0 / $tau}]
    set a [expr {$k * $b}]
    set q [expr {$a * $slope / $b}]
    set p [expr {($a * $v0 + $c * $slope - $q) / $b}]
    set c0 [expr {$a0 - $p}]
    set lines [list "intervals = 6"]
    for {set i 0} {$i <= 6} {incr i} {
        set t [expr {1.5e-6 + $i * 1e-6}]
        lappend lines [format "atest_t%d = %.9e" $i [expr {$p + $q * $t + $c0 * exp(-$b * $t)}]]
        lappend lines [format "vout_t%d = %.9e" $i [expr {$v0 + $slope * $t}]]
        if {$i > 0} {
            set t1 [expr {$t - 1e-6}]
            set squares [expr {($t * $t - $t1 * $t1) / 2.0}]
            set decay [expr {$c0 / $b * (exp(-$b * $t1) - exp(-$b * $t))}]
            lappend lines [format "atest_int%d = %.9e" $i [expr {$p * 1e-6 + $q * $squares + $decay}]]
            lappend lines [format "vout_int%d = %.9e" $i [expr {$v0 * 1e-6 + $slope * $squares}]]
        }
    }
    return $lines
}

proc run {script log} {
    set status 0
    if {[catch {exec tclsh $script $log 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

source [file join [file dirname [file normalize [info script]]] check.tcl]
foreach path [lsort [glob -directory $cases *.case]] {
    set name [file rootname [file tail $path]]
    set channel [open $path]
    set lines {}
    set expect {}
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            model {
                set model {}
                foreach pair [lrange $words 1 end] {
                    lassign [split $pair =] key value
                    dict set model $key $value
                }
                set lines [log_lines $model]
            }
            drop {
                set lines [lsearch -all -inline -not -regexp $lines "^[lindex $words 1] ="]
            }
            set {
                set lines [lmap item $lines {
                    expr {[string match "[lindex $words 1] =*" $item] ? "[lindex $words 1] = [lindex $words 2]" : $item}
                }]
            }
            expect {
                set expect [lrange $words 1 end]
            }
        }
    }
    close $channel

    set log [file join $work $name.log]
    set channel [open $log w]
    puts $channel [join $lines \n]
    close $channel
    lassign [run $script $log] status output

    if {[lindex $expect 0] eq "exit"} {
        check $name [expr {$status == [lindex $expect 1]}] "exit $status: $output"
        continue
    }
    set ok [expr {$status == 0}]
    foreach {figure want} $expect {
        if {![regexp "$figure = (\\S+)" $output -> value] || abs($value - $want) > 1e-3} {
            set ok 0
        }
    }
    check $name $ok "exit $status: $output, expected $expect"
}

# a log that does not exist
lassign [run $script [file join $work no_such_run.log]] status output
check missing_file [expr {$status == 2}] "exit $status: $output"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
