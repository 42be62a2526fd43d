# Settled ratio of ATEST to VOUT from a first-order fit of ATEST's settling

# Usage: tclsh benches/atest_settled.tcl [run.log]   (default: $SIGNOFF_DIR/run.log)
# The test tap and ATEST form one node of about 21 pF behind the divider, so over any interval
#   tau * (A(t2) - A(t1)) = k * integral(V) - integral(A) + c * tau * (V(t2) - V(t1))
# where A is ATEST, V is VOUT, k the settled ratio, tau the time constant and c the share of a VOUT
# step that the speed-up capacitor passes at once. This holds whether or not VOUT is steady, so we fit
# a = k / tau, b = 1 / tau and c by least squares over the bench's intervals and print k against 1/3.

proc fail {message} {
    puts stderr "atest_settled: $message"
    exit 2
}

proc figure {text name} {
    set found [regexp -all -inline "(?n)^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] == 0} {
        fail "no value of $name in the log"
    }
    set word [lindex $found end]
    if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
        fail "$name is not a number: $word"
    }
    return [expr {double($word)}]
}

# least squares by the normal equations, columns scaled to unit length
proc solve {rows rhs} {
    set columns [llength [lindex $rows 0]]
    for {set j 0} {$j < $columns} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {$sum == 0.0} {
            fail "column $j of the fit is all zero"
        }
        lappend scale [expr {sqrt($sum)}]
    }
    for {set i 0} {$i < $columns} {incr i} {
        set line {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / [lindex $scale $i] / [lindex $scale $j]}]
        }
        set sum 0.0
        foreach row $rows value $rhs {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line [expr {$sum / [lindex $scale $i]}]
        lappend matrix $line
    }

    # Gauss-Jordan with partial pivoting
    for {set k 0} {$k < $columns} {incr k} {
        set pivot $k
        for {set i $k} {$i < $columns} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            fail "the fit is singular: ATEST shows no settling to fit"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set head [lindex $matrix $k $k]
        for {set j 0} {$j <= $columns} {incr j} {
            lset matrix $k $j [expr {[lindex $matrix $k $j] / $head}]
        }
        for {set i 0} {$i < $columns} {incr i} {
            if {$i == $k} continue
            set factor [lindex $matrix $i $k]
            for {set j 0} {$j <= $columns} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    for {set j 0} {$j < $columns} {incr j} {
        lappend result [expr {[lindex $matrix $j $columns] / [lindex $scale $j]}]
    }
    return $result
}

# settled ratio k and tau (s) from the boundary values and interval integrals
proc settled {atest vout atest_integral vout_integral} {
    set rows {}
    set rhs {}
    for {set i 1} {$i < [llength $atest]} {incr i} {
        set step [expr {[lindex $atest $i] - [lindex $atest $i-1]}]
        set vstep [expr {[lindex $vout $i] - [lindex $vout $i-1]}]
        lappend rows [list [lindex $vout_integral $i-1] [expr {-[lindex $atest_integral $i-1]}] $vstep]
        lappend rhs $step
    }
    # a VOUT that ends every interval where it began (only in a constructed case) leaves c undefined
    if {[lsearch -exact -not -real [lmap row $rows {lindex $row 2}] 0.0] < 0} {
        lassign [solve [lmap row $rows {lrange $row 0 1}] $rhs] a b
    } else {
        lassign [solve $rows $rhs] a b c
    }
    if {$b <= 0.0 || $a <= 0.0} {
        fail "the fit gives no settling (a = $a, b = $b)"
    }
    set tau [expr {1.0 / $b}]
    if {$tau < 1e-7 || $tau > 1e-4} {
        fail "the fitted time constant [expr {$tau * 1e6}] us is outside 0.1 to 100 us"
    }
    return [list [expr {$a / $b}] $tau]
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

    set count [figure $text intervals]
    if {$count != int($count) || $count < 4} {
        fail "at least four intervals are needed, the log has $count"
    }
    set atest {}
    set vout {}
    set atest_integral {}
    set vout_integral {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend atest [figure $text atest_t$i]
        lappend vout [figure $text vout_t$i]
        if {$i > 0} {
            lappend atest_integral [figure $text atest_int$i]
            lappend vout_integral [figure $text vout_int$i]
        }
    }
    lassign [settled $atest $vout $atest_integral $vout_integral] ratio tau

    puts [format "err_pct = %.4f" [expr {100.0 * (3.0 * $ratio - 1.0)}]]
    puts [format "settle_tau_us = %.4f" [expr {$tau * 1e6}]]
}
