# Sequencer through the kit's stock OpenROAD flow; prints route_violations, setup_slack_ns,
# hold_slack_ns, derate_pct, netlist_failures and netlist_unknown_outputs
#
#   tclsh flow/nicop_seq.tcl              run the flow in build/flow (or $SIGNOFF_DIR/flow), simulate
#                                         its routed netlist, then read the reports
#   tclsh flow/nicop_seq.tcl --read DIR   read the reports in DIR only
#
# The flow also sources this file after its final report (POST_FINAL_REPORT_TCL), with the routed
# design, its extracted parasitics and both corners loaded, and it then writes 6_corners.rpt.

set corners {slow fast}

# inside OpenROAD: worst slack and the derate as timed, at each corner
# The derate is read back from the timing itself: the worst register-to-register path's arrival at
# its endpoint, over the same arrival with both derates set to 1. Every delay on such a path is
# derated, so the ratio is the factor that the timing used, whatever the constraints say.
if {[info commands sta::worst_slack] ne ""} {
    proc worst_endpoint {corner delay} {
        set ends [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
            -path_delay $delay -corner $corner -group_path_count 1]
        if {[llength $ends] != 1} { error "nicop_seq.tcl: no register-to-register $delay path at $corner" }
        return [[lindex $ends 0] pin]
    }
    proc arrival {corner delay pin} {
        set ends [find_timing_paths -to $pin -path_delay $delay -corner $corner -group_path_count 1]
        if {[llength $ends] != 1} { error "nicop_seq.tcl: no $delay path to [get_full_name $pin] at $corner" }
        return [[lindex $ends 0] data_arrival_time]
    }

    set channel [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
    foreach corner $corners {
        puts $channel [format "corner %s setup %.4f hold %.4f" $corner \
            [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
    }

    set derated {}
    foreach corner $corners {
        foreach delay {max min} {
            set pin [worst_endpoint $corner $delay]
            dict set derated $corner $delay [list $pin [arrival $corner $delay $pin]]
        }
    }
    set_timing_derate -early 1.0
    set_timing_derate -late 1.0
    set factors {}
    foreach corner $corners {
        foreach delay {max min} {
            lassign [dict get $derated $corner $delay] pin timed
            dict set factors $corner $delay [expr {$timed / [arrival $corner $delay $pin]}]
        }
        puts $channel [format "derate %s late %.4f early %.4f" $corner \
            [dict get $factors $corner max] [dict get $factors $corner min]]
    }
    close $channel

    # back to the factors that were read, for whatever the flow does next
    set_timing_derate -early [dict get $factors [lindex $corners 0] min]
    set_timing_derate -late [dict get $factors [lindex $corners 0] max]
    return
}

proc fail {text} {
    puts stderr "flow: $text"
    exit 1
}

# Route DRC markers, one "violation type:" line each; the other lines of a marker are indented.
# The router writes an empty file when the route is clean.
proc route_violations {path} {
    if {![file isfile $path]} { fail "no routing report $path" }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set count 0
    foreach line $lines {
        if {[string match "violation type:*" [string trimleft $line]]} {
            incr count
        } elseif {[string trim $line] ne "" && ![string match "\[ \t\]*" $line]} {
            fail "$path: unread line '$line'"
        }
    }
    return $count
}

proc number {path value} {
    if {![regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$path: '$value' is not a number"
    }
}

# Worst setup and hold slack over the corners, and the smaller of the late and early derates in
# percent. Each corner must have exactly one line of each kind.
proc timing {path corners} {
    if {![file isfile $path]} { fail "no timing report $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set seen {corner {} derate {}}
    foreach line $lines {
        if {[llength $line] != 6 || [lindex $line 0] ni {corner derate}} { fail "$path: unread line '$line'" }
        lassign $line kind corner first a second b
        if {$kind eq "corner" && ($first ne "setup" || $second ne "hold")
                || $kind eq "derate" && ($first ne "late" || $second ne "early")} {
            fail "$path: unread line '$line'"
        }
        if {$corner ni $corners || [dict exists $seen $kind $corner]} {
            fail "$path: $kind line for corner '$corner' unexpected or repeated"
        }
        number $path $a
        number $path $b
        # OpenSTA gives about 1e30 where nothing is timed
        if {$kind eq "corner" && (abs($a) > 1e6 || abs($b) > 1e6)} {
            fail "$path: slack $a or $b, so no path was timed"
        }
        dict set seen $kind $corner [list $a $b]
    }
    foreach kind {corner derate} {
        foreach corner $corners {
            if {![dict exists $seen $kind $corner]} { fail "$path: no $kind line for corner $corner" }
        }
    }
    set slacks [dict get $seen corner]
    set setup [tcl::mathfunc::min {*}[lmap {corner pair} $slacks {lindex $pair 0}]]
    set hold [tcl::mathfunc::min {*}[lmap {corner pair} $slacks {lindex $pair 1}]]
    set derate [tcl::mathfunc::min {*}[lmap {corner pair} [dict get $seen derate] {
        lassign $pair late early
        expr {100.0 * min($late - 1.0, 1.0 - $early)}
    }]]
    return [list $setup $hold [format %.2f $derate]]
}

# A log of the routed netlist's Icarus runs must print its figure exactly once.
proc simulated {path figure} {
    if {![file isfile $path]} { fail "no simulation log $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $text]
    if {[llength $values] != 2} { fail "$path: '$figure = N' printed [expr {[llength $values] / 2}] times" }
    return [lindex $values 1]
}

proc report {reports corners} {
    set violations [route_violations [file join $reports 5_route_drc.rpt]]
    lassign [timing [file join $reports 6_corners.rpt] $corners] setup hold derate
    set failures [simulated [file join $reports 6_netlist_bench.log] failures]
    set unknown [simulated [file join $reports 6_netlist_reset.log] unknown_outputs]
    puts "route_violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "derate_pct = $derate"
    puts "netlist_failures = $failures"
    puts "netlist_unknown_outputs = $unknown"
}

# The sequencer bench and the reset test on the routed netlist, with the kit's cell models, in
# Icarus with zero delays. Icarus prints a 'sorry' for each edge-sensitive ifnone path of the
# models and drops that path, which holds only a zero delay.
proc simulate {root netlist reports} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set cells [list [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v]]
    foreach file [concat $cells [list $netlist]] {
        if {![file isfile $file]} { fail "no $file" }
    }
    foreach {name sources} [list \
            bench [list [file join $root model nicop.sv] [file join $root tests seq nicop_seq_tb.sv]] \
            reset [list [file join $root tests seq nicop_seq_reset.sv]]] {
        set log [file join $reports 6_netlist_$name.log]
        set program [file join $reports 6_netlist_$name.vvp]
        if {[catch {exec iverilog -g2012 -o $program {*}$cells $netlist {*}$sources >& $log}]} {
            fail "Icarus could not compile the routed netlist's $name run, see $log"
        }
        if {[catch {exec vvp -n $program >>& $log}]} {
            fail "the routed netlist's $name run stopped, see $log"
        }
    }
}

if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] != 2} { fail "usage: tclsh flow/nicop_seq.tcl --read DIR" }
    report [lindex $argv 1] $corners
    exit 0
}

# the stock flow, from an empty work folder
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the stock flow"
}
set work [file join $root build flow]
if {[info exists env(SIGNOFF_DIR)]} { set work [file join $env(SIGNOFF_DIR) flow] }
file delete -force $work
file mkdir $work
set env(NICOP_ROOT) $root
set log [file join $work flow.log]
set started [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work finish >& $log}]} {
    fail "the stock flow stopped, see $log"
}
puts "flow: finished in [expr {[clock seconds] - $started}] s, log $log"
set reports [file join $work reports ihp-sg13g2 nicop_seq base]
simulate $root [file join $work results ihp-sg13g2 nicop_seq base 6_final.v] $reports
report $reports $corners
