# Tests of sweeps/datasheet/table.tcl on figures with known answers
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sweeps datasheet table.tcl]

set failures 0
set passes 0
proc check {name condition} {
    global failures passes
    if {[uplevel 1 [list expr $condition]]} {
        incr passes
    } else {
        incr failures
        puts "FAIL $name"
    }
}

proc write_log {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] table_test_[pid]]
file delete -force $dir

# an exponential pump, 1 uA at 3.78 V falling e-fold every 33 mV, into 10 MOhm: the crossing by
# bisection on the exact curve
proc pump {v} { expr {exp(-($v - 3.78) / 0.033)} }
set a 3.78
set b 3.88
for {set k 0} {$k < 60} {incr k} {
    set m [expr {($a + $b) / 2.0}]
    if {[pump $m] > $m / 10.0} { set a $m } else { set b $m }
}
set exact $a
set volts {3.78 3.83 3.88}
set amps [lmap v $volts {pump $v}]
set found [lindex [table::crossing $volts $amps 10e6] 0]
check "crossing of an exponential within 0.2 mV" {abs($found - $exact) < 2e-4}
check "inside the held range" {[lindex [table::crossing $volts $amps 10e6] 1] == 0}
check "crossing not a factor of 2 off in load" {abs([lindex [table::crossing $volts $amps 20e6] 0] - $found) > 0.01}
check "a larger load settles higher" {[lindex [table::crossing $volts $amps 40e6] 0] > $found}
check "falling voltages fail" {[catch {table::crossing {3.88 3.83 3.78} [lreverse $amps] 10e6}]}
check "a current that is not positive fails" {[catch {table::crossing $volts {1.0 0.2 0} 10e6}]}
check "garbled current fails" {[catch {table::crossing $volts {1.0 abc 0.05} 10e6}]}
check "a current rising with voltage fails" {[catch {table::crossing $volts {0.05 0.2 1.0} 10e6}]}

# beyond the held range: 1 GOhm crosses above 3.88 V, taken on the last pair's line, and flagged
set beyond 3.78
set b 4.5
set a 3.78
for {set k 0} {$k < 60} {incr k} {
    set m [expr {($a + $b) / 2.0}]
    if {[pump $m] > $m / 1000.0} { set a $m } else { set b $m }
}
lassign [table::crossing $volts $amps 1e9] far outside
check "beyond the range, flagged" {$outside == 1}
check "beyond the range, on the exponential's line" {abs($far - $a) < 2e-3}

# residual: no spread and a straight ln I give zero; a spread gives more; a spread to zero is open
lassign [table::settled $volts $amps {0 0 0} 10e6] value outside residual
check "settled equals crossing" {abs($value - $found) < 1e-12}
check "straight ln I leaves a small residual" {$residual >= 0 && $residual < 2e-4}
lassign [table::settled $volts $amps {0.02 0.02 0.02} 10e6] value outside wider
check "a spread widens the residual" {$wider > $residual + 1e-3}
lassign [table::settled $volts $amps [list 0 0 [lindex $amps 2]] 10e6] value outside open
check "a spread down to zero current leaves it open" {$open == -1}

# held current from two starts, either start higher
set lo [dict create iout_ua 0.40 iout_a_ua 0.40 iout_b_ua 0.40]
set hi [dict create iout_ua 0.44 iout_a_ua 0.44 iout_b_ua 0.44]
lassign [table::held $lo $hi] mean spread
check "held mean" {abs($mean - 0.42) < 1e-12}
check "held spread" {abs($spread - 0.02) < 1e-12}
lassign [table::held $hi $lo] mean spread
check "held, starts swapped" {abs($mean - 0.42) < 1e-12 && abs($spread - 0.02) < 1e-12}
set drifting [dict create iout_ua 0.42 iout_a_ua 0.32 iout_b_ua 0.52]
lassign [table::held $drifting $drifting] mean spread
check "drift within a run counts" {abs($spread - 0.1) < 1e-12}
check "a missing figure fails" {[catch {table::held [dict create iout_ua 0.4] $hi}]}

# figures from an ngspice log: print and meas lines, last one wins
write_log [file join $dir one.log] {
    "iout_a              = 4.100000e-07 from=  1.510000e-06 to=  2.510000e-06"
    "iout_ua = 4.2000e-01"
    "e = 1.0e-12"
    "e = 2.0e-12"
    "Note: iout_ua is not a figure here"
}
set figures [table::figures [file join $dir one.log]]
check "meas line read" {[dict get $figures iout_a] == 4.1e-7}
check "print line read" {[dict get $figures iout_ua] == 0.42}
check "last of a name wins" {[dict get $figures e] == 2e-12}
check "missing figure fails" {[catch {table::figure $figures iout_b_ua here}]}
check "missing log fails" {[catch {table::figures [file join $dir none.log]}]}

# edge energies: the mean of both starts, in every case
foreach case {present_ext shorted_ext present_sch shorted_sch} {
    foreach start {below above} value {1.0 2.0} {
        set lines {}
        foreach name {e_fall24_pj e_rise13_pj e_fall13_pj e_rise24_pj e_period_pj e_mean_pj \
            e_clock_rise_pj e_clock_fall_pj ipeak_ma} {
            lappend lines "$name = $value"
        }
        write_log [file join $dir cc_${case}_3.83_$start spec chargecontrol tt_x run.log] $lines
    }
}
set rows [table::energy_rows $dir 3.83]
check "four energy rows" {[llength $rows] == 4}
check "energy is the mean of the starts" {[string first "| 1.500 |" [lindex $rows 0]] >= 0}
file delete -force [file join $dir cc_shorted_sch_3.83_above]
check "a missing start fails the energy table" {[catch {table::energy_rows $dir 3.83}]}

# a run folder without its log fails
file mkdir [file join $dir cc_present_ext_3.83_below]
check "missing run fails" {[catch {table::runs $dir present_ext 3.83}]}

file delete -force $dir
puts "table: $passes passed, $failures failed"
exit [expr {$failures > 0}]
