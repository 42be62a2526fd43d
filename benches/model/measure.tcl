# Figures of the model bench: log parsing, the pump's Thevenin fit, the capacitance, the error

# Every proc raises an error with a plain message when its input is missing or makes no sense, and
# the bench turns that into a non-zero exit.

# lines of an ngspice log that void its results
proc spice_errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# the last value printed as "name = number" in a log; a missing or unreadable one is an error
proc figure {text name} {
    set found [regexp -all -inline -nocase "(?n)^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] == 0} {
        error "no value of $name in the log"
    }
    set word [lindex $found end]
    if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
        error "$name is not a number: $word"
    }
    return [expr {double($word)}]
}

# the named figures of an ngspice log, as a dict; any error line voids them all
proc spice_figures {text names} {
    set errors [spice_errors $text]
    if {[llength $errors] > 0} {
        error "ngspice: [lindex $errors 0]"
    }
    # the run's user time, which /usr/bin/time writes once ngspice has exited
    if {[catch {figure $text cpu_seconds} seconds]} {
        error "ngspice did not finish: $seconds"
    }
    set result [dict create cpu_s $seconds]
    foreach name $names {
        dict set result $name [figure $text $name]
    }
    return $result
}

# the start-up time of the model from the Icarus log; a message of its own is an error
proc icarus_start {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|syntax error|Unable to} $line]} {
            error "icarus: [string trim $line]"
        }
    }
    set start [figure $text t_start_us]
    if {$start <= 0.0} {
        error "icarus: start-up time $start us is not positive"
    }
    return $start
}

# Voc and Rout of the line through two (voltage, current) points of the pump. Where the current does
# not fall as the voltage rises (ff_hot), the pump is current-limited over the range: the slope is
# then floored at 1 / rmax, a current source of the points' mean current.
proc thevenin {vfirst ifirst vsecond isecond {rmax 10.0e6}} {
    if {abs($vsecond - $vfirst) < 0.1} {
        error "the hold voltages $vfirst V and $vsecond V are too close for a fit"
    }
    set conductance [expr {max(($ifirst - $isecond) / ($vsecond - $vfirst), 1.0 / $rmax)}]
    set vmiddle [expr {($vfirst + $vsecond) / 2.0}]
    set imiddle [expr {($ifirst + $isecond) / 2.0}]
    if {$imiddle <= 0.0} {
        error "the pump delivers no current between $vfirst V and $vsecond V ($ifirst A, $isecond A)"
    }
    set rout [expr {1.0 / $conductance}]
    set voc [expr {$vmiddle + $imiddle * $rout}]
    return [list $voc $rout]
}

# Capacitance from a ramp between two held voltages: the charge taken over [ramp start, window end]
# less the held current's share, which rises linearly over the ramp and then stays at its high value
proc ramp_capacitance {charge ilow ihigh vlow vhigh ramp_s window_s} {
    if {$vhigh - $vlow < 0.1} {
        error "the ramp from $vlow V to $vhigh V is too small"
    }
    if {$window_s < $ramp_s} {
        error "the window ($window_s s) is shorter than the ramp ($ramp_s s)"
    }
    set held [expr {($ilow + $ihigh) / 2.0 * $ramp_s + $ihigh * ($window_s - $ramp_s)}]
    set capacitance [expr {($charge - $held) / ($vhigh - $vlow)}]
    if {$capacitance <= 0.0} {
        error "the ramp gives no capacitance ($capacitance F)"
    }
    return $capacitance
}

# mean pump current over a window, checked for settling: its two halves may differ by the given share
proc settled_current {first second share} {
    set mean [expr {($first + $second) / 2.0}]
    if {abs($second - $first) > $share * abs($mean)} {
        error "the held pump current is not settled: [format %.4g $first] A, then [format %.4g $second] A"
    }
    return $mean
}

# signed error of the model's start-up time against the transistors', %
proc start_error_pct {model transistors} {
    if {$transistors <= 0.0 || $model <= 0.0} {
        error "start-up times must be positive (model $model us, transistors $transistors us)"
    }
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}
