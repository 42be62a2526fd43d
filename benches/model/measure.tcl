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

# a figure of an Icarus log; a message of its own is an error
proc icarus_figure {text name} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|syntax error|Unable to} $line]} {
            error "icarus: [string trim $line]"
        }
    }
    return [figure $text $name]
}

# the start-up time of the model from the Icarus log
proc icarus_start {text} {
    set start [icarus_figure $text t_start_us]
    if {$start <= 0.0} {
        error "icarus: start-up time $start us is not positive"
    }
    return $start
}

# Voc and Rout of the line through two (voltage, current) points of the pump. A current that does not
# fall as the voltage rises has no Thevenin equivalent: it comes from swapped or wrong readings, or
# from a pump that is current-limited over the range, and either way the line would be a guess.
proc thevenin {vfirst ifirst vsecond isecond} {
    if {abs($vsecond - $vfirst) < 0.1} {
        error "the hold voltages $vfirst V and $vsecond V are too close for a fit"
    }
    if {$vsecond < $vfirst} {
        lassign [list $vfirst $ifirst $vsecond $isecond] vsecond isecond vfirst ifirst
    }
    if {$isecond <= 0.0} {
        error "the pump delivers no current at $vsecond V ([format %.4g $isecond] A)"
    }
    if {$isecond >= $ifirst} {
        error "the pump current does not fall with VOUT: [format %.4g $ifirst] A at $vfirst V,\
            [format %.4g $isecond] A at $vsecond V"
    }
    set rout [expr {($vsecond - $vfirst) / ($ifirst - $isecond)}]
    set voc [expr {$vsecond + $isecond * $rout}]
    return [list $voc $rout]
}

# The pump's current where it is current-limited, held at vlow below the range of the line. It must
# exceed the current at vmid, the line's lower end, or the limit would also cut the line.
proc current_limit {vlow ilow vmid imid} {
    if {$vlow >= $vmid} {
        error "the current-limited hold ($vlow V) must lie below the line's ($vmid V)"
    }
    if {$ilow <= $imid} {
        error "the pump current does not fall with VOUT: [format %.4g $ilow] A at $vlow V,\
            [format %.4g $imid] A at $vmid V"
    }
    return $ilow
}

# k = C/(C + Cp) from the charge that one stage capacitor alone and the pump's nodes take for one
# ramp (the nodes' charge is the sum over all of them)
proc stage_ratio {qstage qnodes stages} {
    if {$qstage <= 0.0 || $qnodes <= 0.0} {
        error "the ramp gives no capacitance (stage [format %.4g $qstage] C, nodes [format %.4g $qnodes] C)"
    }
    set k [expr {$stages * $qstage / $qnodes}]
    if {$k > 1.0} {
        error "a pump node takes less charge than its capacitor alone (k = [format %.4f $k])"
    }
    return $k
}

# The Dickson figures behind a Thevenin line at supply vdd, with Vin = Vclk = vdd:
# Voc = vdd (1 + N k) - Vt and Rout = N/(f C). Returns Vt and C. A Voc above vdd (1 + N), which
# no N-stage pump reaches, or above vdd (1 + N k), which would need a negative Vt, is an error.
proc dickson {voc rout vdd stages k fclk} {
    if {$k <= 0.0 || $k > 1.0} {
        error "k = C/(C + Cp) must lie in (0, 1], not $k"
    }
    set ceiling [expr {$vdd * (1.0 + $stages)}]
    if {$voc > $ceiling} {
        error "Voc [format %.3f $voc] V lies above Vin + N Vclk = [format %.3f $ceiling] V (k > 1):\
            the hold currents are wrong"
    }
    set vt [expr {$vdd * (1.0 + $stages * $k) - $voc}]
    if {$vt < 0.0} {
        error "Voc [format %.3f $voc] V lies above Vin + N k Vclk = [format %.3f [expr {$voc + $vt}]] V\
            (Vt [format %.3f $vt] V): the hold currents or k are wrong"
    }
    if {$rout <= 0.0} {
        error "Rout must be positive, not $rout"
    }
    return [list $vt [expr {$stages / ($fclk * $rout)}]]
}

# Output where a Thevenin line meets a load of iload and a resistor rload
proc loaded_output {voc rout iload rload} {
    if {$rload <= 0.0} {
        error "the load resistor must be positive, not $rload"
    }
    return [expr {($voc - $rout * $iload) / (1.0 + $rout / $rload)}]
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
