# Sequencer through the kit's stock OpenROAD flow; prints route_violations, setup_slack_ns, hold_slack_ns
#
#   tclsh flow/nicop_seq.tcl              run the flow in build/flow, then read its reports
#   tclsh flow/nicop_seq.tcl --read DIR   read the reports in DIR only
#
# The flow also sources this file after its final report (POST_FINAL_REPORT_TCL), with the routed
# design, its extracted parasitics and both corners loaded, and it then writes 6_corners.rpt.

set corners {slow fast}

# inside OpenROAD: worst slack at each corner
if {[info commands sta::worst_slack] ne ""} {
    set channel [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
    foreach corner $corners {
        puts $channel [format "corner %s setup %.4f hold %.4f" $corner \
            [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
    }
    close $channel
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

# Worst setup and hold slack over the corners, each of which must appear exactly once.
proc worst_slacks {path corners} {
    if {![file isfile $path]} { fail "no timing report $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set seen {}
    foreach line $lines {
        if {[llength $line] != 6 || [lindex $line 0] ne "corner" || [lindex $line 2] ne "setup"
                || [lindex $line 4] ne "hold"} {
            fail "$path: unread line '$line'"
        }
        lassign $line - corner - setup - hold
        if {$corner ni $corners || [dict exists $seen $corner]} { fail "$path: corner '$corner' unexpected or repeated" }
        foreach value [list $setup $hold] {
            if {![regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "$path: '$value' is not a number"
            }
            # OpenSTA gives about 1e30 where nothing is timed
            if {abs($value) > 1e6} { fail "$path: slack $value, so no path was timed" }
        }
        dict set seen $corner [list $setup $hold]
    }
    foreach corner $corners {
        if {![dict exists $seen $corner]} { fail "$path: no line for corner $corner" }
    }
    set setup [tcl::mathfunc::min {*}[lmap {corner pair} $seen {lindex $pair 0}]]
    set hold [tcl::mathfunc::min {*}[lmap {corner pair} $seen {lindex $pair 1}]]
    return [list $setup $hold]
}

proc report {reports corners} {
    set violations [route_violations [file join $reports 5_route_drc.rpt]]
    lassign [worst_slacks [file join $reports 6_corners.rpt] $corners] setup hold
    puts "route_violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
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
report [file join $work reports ihp-sg13g2 nicop_seq base] $corners
