# Settled ATEST from three equal windows of a first-order settling, and its error against VOUT/3

# Usage: tclsh benches/atest_settled.tcl [run.log]   (default: $SIGNOFF_DIR/run.log)
# ATEST settles as a + b * exp(-t / tau), so the means of three equal, consecutive windows step by
# d1 and then by d2 = q * d1 with 0 < q < 1, and the settled value is m3 + d2 * q / (1 - q)
# (Aitken's extrapolation). Anything else is no first-order settling, and the script fails.

proc fail {message} {
    puts stderr "atest_settled: $message"
    exit 2
}

proc figure {text name} {
    set pattern "(?n)^\\s*$name\\s*=\\s*(\\S+)"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] == 0} {
        fail "no value of $name in the log"
    }
    set word [lindex $found end]
    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        fail "$name is not a number: $word"
    }
    return [expr {double($word)}]
}

proc settled {m1 m2 m3} {
    set d1 [expr {$m2 - $m1}]
    set d2 [expr {$m3 - $m2}]
    if {$d1 == 0.0} {
        fail "ATEST did not move between the first two windows"
    }
    set q [expr {$d2 / $d1}]
    if {$q <= 0.0 || $q >= 0.95} {
        fail "window steps $d1 and $d2 are no first-order settling (q = $q)"
    }
    return [list [expr {$m3 + $d2 * $q / (1.0 - $q)}] $q]
}

if {[info script] eq $argv0} {
    if {[llength $argv] > 0} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        fail "give the run's log, or run under signoff"
    }
    if {[catch {open $log r} channel]} {
        fail "can't read $log"
    }
    set text [read $channel]
    close $channel

    set m1 [figure $text atest_m1]
    set m2 [figure $text atest_m2]
    set m3 [figure $text atest_m3]
    set vout [figure $text vout_avg]
    if {$vout <= 0.0} {
        fail "vout_avg is not positive: $vout"
    }
    lassign [settled $m1 $m2 $m3] atest q

    puts [format "err_pct = %.4f" [expr {100.0 * ($atest / ($vout / 3.0) - 1.0)}]]
    puts [format "settle_q = %.4f" $q]
    puts [format "extrapolated_pct = %.4f" [expr {100.0 * ($atest - $m3) / $atest}]]
}
