# The datasheet's tables from the runs of make datasheet, as Markdown
#   tclsh table.tcl DIR    DIR holds cc_CONTROL_VIEW_VHOLD_START/ and spikes_CORNER/ run folders

namespace eval table {
    variable holds {3.78 3.83 3.88}
    variable views {ext extracted sch schematic}
    # loads of the reference paper's section V, in Ohm, with no load apart
    variable loads {40e6 "40 MOhm" 10e6 "10 MOhm"}
}

# every "name = number" that an ngspice log prints; the last one of a name wins
proc table::figures {path} {
    if {![file exists $path]} {
        error "no run log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc table::figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where prints no $name"
    }
    return [dict get $figures $name]
}

# the one run log under a run folder
proc table::log {folder bench} {
    set logs [glob -nocomplain -directory $folder -- spec/$bench/*/run.log spec/$bench/*/$bench.log]
    if {[llength $logs] != 1} {
        error "expected one run log under $folder/spec/$bench, found [llength $logs]"
    }
    return [lindex $logs 0]
}

# delivered current at one held voltage from its two starts: the mean, and the larger of half the
# starts' difference and half of either run's change between the halves of its window
proc table::held {below above} {
    foreach run [list $below $above] {
        foreach name {iout_ua iout_a_ua iout_b_ua} {
            if {![dict exists $run $name] || ![string is double -strict [dict get $run $name]]} {
                error "a held run gives no number for $name"
            }
        }
    }
    set low [dict get $below iout_ua]
    set high [dict get $above iout_ua]
    set spread [expr {abs($high - $low) / 2.0}]
    foreach run [list $below $above] {
        set drift [expr {abs([dict get $run iout_b_ua] - [dict get $run iout_a_ua]) / 2.0}]
        if {$drift > $spread} {
            set spread $drift
        }
    }
    return [list [expr {($low + $high) / 2.0}] $spread]
}

# where the delivered current I(V), given at rising voltages, meets V/R: ln I taken straight in V
# between the two points that bracket the crossing, or beyond the end pair where none does (then
# the second value returned is 1). Currents in uA, R in Ohm.
proc table::crossing {voltages currents resistance} {
    if {[llength $voltages] != [llength $currents] || [llength $voltages] < 2} {
        error "crossing needs matching voltages and currents, two at least"
    }
    set gaps {}
    foreach v $voltages i $currents {
        if {![string is double -strict $i] || $i <= 0} {
            error "delivered current $i uA at $v V is not a positive number"
        }
        lappend gaps [expr {log($i * 1e-6) - log($v / $resistance)}]
    }
    set last [expr {[llength $voltages] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        if {[lindex $voltages $k+1] <= [lindex $voltages $k]} {
            error "held voltages must rise: $voltages"
        }
    }
    set pair -1
    for {set k 0} {$k < $last} {incr k} {
        if {[lindex $gaps $k] >= 0 && [lindex $gaps $k+1] < 0} {
            set pair $k
            break
        }
    }
    set outside 0
    if {$pair < 0} {
        set outside 1
        set pair [expr {[lindex $gaps end] >= 0 ? $last - 1 : 0}]
    }
    set v0 [lindex $voltages $pair]
    set v1 [lindex $voltages $pair+1]
    set g0 [lindex $gaps $pair]
    set g1 [lindex $gaps $pair+1]
    if {$g0 <= $g1} {
        error "the pump's current does not fall against V/R between $v0 and $v1 V"
    }
    return [list [expr {$v0 + $g0 * ($v1 - $v0) / ($g0 - $g1)}] $outside]
}

# the settled output into R, whether it lies outside the held range, and its residual: half the
# shift of the crossing between every current at the low and at the high end of its spread, plus
# the change when the crossing is taken between the outer pair of three points. A spread that
# reaches zero current leaves the residual open (-1).
proc table::settled {voltages currents spreads resistance} {
    lassign [crossing $voltages $currents $resistance] value outside
    set low {}
    set high {}
    foreach i $currents s $spreads {
        lappend low [expr {$i - $s}]
        lappend high [expr {$i + $s}]
    }
    if {[catch {lindex [crossing $voltages $high $resistance] 0} top] || \
        [catch {lindex [crossing $voltages $low $resistance] 0} bottom]} {
        return [list $value $outside -1]
    }
    set residual [expr {abs($top - $bottom) / 2.0}]
    if {[llength $voltages] == 3} {
        set outer [lindex [crossing [lreplace $voltages 1 1] [lreplace $currents 1 1] $resistance] 0]
        set residual [expr {$residual + abs($outer - $value)}]
    }
    return [list $value $outside $residual]
}

proc table::runs {dir case voltage} {
    set out {}
    foreach start {below above} {
        set folder [file join $dir cc_${case}_${voltage}_$start]
        set figures [figures [log $folder chargecontrol]]
        foreach name {iout_ua iout_a_ua iout_b_ua} {
            figure $figures $name $folder
        }
        lappend out $figures
    }
    return $out
}

proc table::cases {} {
    set cases {}
    foreach view {ext sch} {
        foreach control {present shorted} {
            lappend cases ${control}_$view
        }
    }
    return $cases
}

proc table::current_rows {dir} {
    variable holds
    variable views
    set rows {}
    foreach case [cases] {
        lassign [split $case _] control view
        set cells {}
        set currents {}
        foreach voltage $holds {
            lassign [runs $dir $case $voltage] below above
            lassign [held $below $above] current spread
            lappend currents $current
            lappend cells [format "%.3f, %.3f" [dict get $below iout_ua] [dict get $above iout_ua]]
        }
        # volts for each e-fold of current, from the two highest points
        set slope [expr {([lindex $holds end] - [lindex $holds end-1]) * 1e3 / \
            log([lindex $currents end-1] / [lindex $currents end])}]
        lappend rows [format "| %s | %s | %s | %.0f mV |" $control [dict get $views $view] \
            [join $cells " | "] $slope]
    }
    return $rows
}

proc table::settled_rows {dir} {
    variable holds
    variable views
    variable loads
    set rows {}
    foreach case [cases] {
        lassign [split $case _] control view
        set currents {}
        set spreads {}
        foreach voltage $holds {
            lassign [held {*}[runs $dir $case $voltage]] current spread
            lappend currents $current
            lappend spreads $spread
        }
        set cells {}
        foreach {resistance name} $loads {
            lassign [settled $holds $currents $spreads $resistance] value outside residual
            set note [expr {$outside ? " (beyond the held range)" : ""}]
            set spread [expr {$residual < 0 ? "open" : [format "%.1f mV" [expr {$residual * 1e3}]]}]
            lappend cells [format "%.4f V%s | %s" $value $note $spread]
        }
        lappend rows [format "| %s | %s | %s |" $control [dict get $views $view] [join $cells " | "]]
    }
    return $rows
}

# edge energies at one held voltage, the mean of both starts
proc table::energy_rows {dir voltage} {
    variable views
    set names {e_fall24_pj e_rise13_pj e_fall13_pj e_rise24_pj e_period_pj e_mean_pj \
        e_clock_rise_pj e_clock_fall_pj ipeak_ma}
    set rows {}
    foreach case [cases] {
        lassign [split $case _] control view
        set sums [dict create]
        foreach start {below above} {
            set folder [file join $dir cc_${case}_${voltage}_$start]
            set figures [figures [log $folder chargecontrol]]
            foreach name $names {
                if {![dict exists $sums $name]} {
                    dict set sums $name 0.0
                }
                dict set sums $name [expr {[dict get $sums $name] + [figure $figures $name $folder] / 2.0}]
            }
        }
        set cells {}
        foreach name $names {
            lappend cells [format %.3f [dict get $sums $name]]
        }
        lappend rows "| $control | [dict get $views $view] | [join $cells { | }] |"
    }
    return $rows
}

proc table::spike_rows {dir corners} {
    set columns {}
    set blocks {}
    foreach corner $corners {
        set folder [file join $dir spikes_$corner]
        set figures [figures [log $folder spikes]]
        dict set columns $corner $figures
        dict for {name value} $figures {
            if {[regexp {^split_(\w+)_ma$} $name -> block] && $block ni $blocks} {
                lappend blocks $block
            }
        }
    }
    if {[llength $blocks] == 0} {
        error "no block split in the spikes runs"
    }
    set header "| block |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner, at the peak | $corner, own peak |"
        append rule "---|---|"
    }
    set rows [list $header $rule]
    foreach block $blocks {
        set row "| $block |"
        foreach corner $corners {
            set figures [dict get $columns $corner]
            append row [format " %.3f mA | %.3f mA |" [figure $figures split_${block}_ma spikes_$corner] \
                [figure $figures peak_${block}_ma spikes_$corner]]
        }
        lappend rows $row
    }
    set total "| whole macro |"
    set instant "| instant of the peak |"
    foreach corner $corners {
        set figures [dict get $columns $corner]
        append total [format " %.3f mA | |" [figure $figures ipeak_split_ma spikes_$corner]]
        append instant [format " %.4f us | |" [figure $figures t_peak_us spikes_$corner]]
    }
    lappend rows $total $instant
    return $rows
}

proc table::main {dir} {
    variable holds
    set out {}
    lappend out "## Delivered current with VOUT held (uA, started below and above)" "" \
        "| charge control | view | [join $holds { V | }] V | per e-fold |" \
        "|---|---|[string repeat ---| [llength $holds]]---|"
    lappend out {*}[current_rows $dir]
    lappend out "" "## Settled output" "" \
        "| charge control | view | 40 MOhm | residual | 10 MOhm | residual |" \
        "|---|---|---|---|---|---|"
    lappend out {*}[settled_rows $dir]
    lappend out "" "## Edge energy (pJ) and peak (mA), VOUT held at 3.83 V" "" \
        "| charge control | view | F2, F4 fall | F1, F3 rise | F1, F3 fall | F2, F4 rise | period | mean x 50 ns | clock only, rise | clock only, fall | ipeak |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    lappend out {*}[energy_rows $dir 3.83]
    lappend out "" "## Supply current by block at reg's highest edge" ""
    lappend out {*}[spike_rows $dir {ff_cold tt}]
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh table.tcl DIR"
        exit 2
    }
    if {[catch {table::main [lindex $argv 0]} text]} {
        puts stderr "table: $text"
        exit 1
    }
    puts $text
}
