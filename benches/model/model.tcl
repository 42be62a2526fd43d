# NICOP model bench: the pump's Dickson figures from core runs, start-up of the model against the macro's
# Runs under signoff as a command bench, from the project's root, writing in $SIGNOFF_DIR.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches model measure.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 2
}

foreach name {DIR HEADER NETLIST VDD VREF CORNER} {
    if {![info exists env(SIGNOFF_$name)]} {
        fail "SIGNOFF_$name is not set: run the bench under signoff"
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)

# Hold voltages: the middle of the start-up range, where the pump is current-limited, then the
# bottom of the regulation window and 2.75 V, where the Thevenin line holds
set vlow 1.2
set vmid 2.4
set vhigh 2.75
set stages 4
set fclk 20.0e6
set iload 5.0e-6
# the pump's mean current may differ by this share between the two halves of its window
set settling 0.02

# decks: title, the corner's models, the cells as signoff gives them, then the bench's own lines
proc deck {name fragment params {top ""}} {
    global root work env
    set channel [open [file join $root benches model $fragment]]
    set body [read $channel]
    close $channel
    set lines [list "* model bench: $name at $env(SIGNOFF_CORNER)" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".include \"[file join $root spice nicop_wells.spice]\""]
    if {$top ne ""} {
        lappend lines $top
    }
    dict for {key value} $params {
        lappend lines ".param $key=$value"
    }
    # the extracted core names the switch gates by their labels (xpump_g1), the schematic by
    # its hierarchy (xpump.g1); signoff maps probe names only in its own decks
    set netlist [open $env(SIGNOFF_NETLIST)]
    set cells [read $netlist]
    close $netlist
    if {[regexp {\mxpump_g1\M} $cells]} {
        set body [string map {xcore.xpump.g xcore.xpump_g} $body]
    }
    lappend lines [join [lrange [split $body \n] 1 end] \n] ".end"
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# the top level of the macro without its includes, since the netlist holds its cells
proc top_level {} {
    global root
    set channel [open [file join $root spice nicop.spice]]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\.subckt nicop .*?^\.ends nicop\M} $text top]} {
        fail "no subcircuit nicop in spice/nicop.spice"
    }
    return $top
}

set runs [dict create \
    startup [deck startup startup.sp {} [top_level]] \
    hold [deck hold hold.sp [dict create vlow $vlow vmid $vmid vhigh $vhigh]] \
    charge [deck charge charge.sp [dict create vlow $vlow vhigh $vmid]]]

# ngspice runs side by side, three at once, each with one thread
set waiting [dict keys $runs]
set running 0
set finished 0
set failures {}
set logs [dict create]

proc start_next {} {
    global waiting running runs work logs
    while {$running < 3 && [llength $waiting] > 0} {
        set name [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        dict set logs $name [open [file join $work $name.log] w]
        set channel [open "|/usr/bin/time -f {cpu_seconds = %U} ngspice -b [list [dict get $runs $name]] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $name $channel]
        incr running
    }
}

proc finish {name channel} {
    global running finished failures logs
    puts -nonewline [dict get $logs $name] [read $channel]
    if {![eof $channel]} {
        return
    }
    close [dict get $logs $name]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: ngspice exited with an error: $message"
    }
    incr running -1
    incr finished
    start_next
}

cd $work
start_next
while {$finished < [dict size $runs]} {
    vwait finished
}
cd $root
if {[llength $failures] > 0} {
    fail [join $failures "; "]
}

proc log_text {name} {
    global work
    set channel [open [file join $work $name.log]]
    set text [read $channel]
    close $channel
    return $text
}

if {[catch {
    set hold [spice_figures [log_text hold] {ilow_a ilow_b imid_a imid_b ihigh_a ihigh_b idiv_mid}]
    set charge [spice_figures [log_text charge] {ilow ihigh charge qnodes qstage}]
    set startup [spice_figures [log_text startup] {t_start_us}]

    # pump alone: the dividers are the model's own resistor
    foreach level {low mid high} {
        set current($level) [settled_current [dict get $hold i${level}_a] [dict get $hold i${level}_b] $settling]
    }
    lassign [thevenin $vmid $current(mid) $vhigh $current(high)] voc rout
    set imax [current_limit $vlow $current(low) $vmid $current(mid)]
    set k [stage_ratio [dict get $charge qstage] [dict get $charge qnodes] $stages]
    lassign [dickson $voc $rout $vdd $stages $k $fclk] vt cstage
    set rdivider [expr {$vmid / [dict get $hold idiv_mid]}]
    set cout [ramp_capacitance [dict get $charge charge] [dict get $charge ilow] [dict get $charge ihigh] \
        $vlow $vmid 0.2e-6 0.8e-6]
    set t_tran [dict get $startup t_start_us]
    # the held line's own unregulated output, 5 uA and the dividers drawn
    set open_line [loaded_output $voc $rout $iload $rdivider]
} message]} {
    fail $message
}

# the model in Icarus at these figures: start-up as the macro's, then its unregulated output
set figures [list K=$k VT=$vt CSTAGE=$cstage IMAX=$imax COUT=$cout RDIVIDER=$rdivider VDDCORNER=$vdd]
proc icarus {name figures} {
    global root work
    set binary [file join $work $name.vvp]
    set command [list iverilog -g2012 -o $binary]
    foreach figure $figures {
        lappend command -P$name.$figure
    }
    lappend command [file join $root model nicop.sv] [file join $root benches model $name.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} text]} {
        fail "vvp: $text"
    }
    set channel [open [file join $work $name.log] w]
    puts $channel $text
    close $channel
    return $text
}
set started [icarus startup_tb [concat $figures VREFCORNER=$vref]]
set opened [icarus open_tb $figures]
if {[catch {
    set t_model [icarus_start $started]
    set error_pct [start_error_pct $t_model $t_tran]
    set open_model [icarus_figure $opened vout_open]
} message]} {
    fail $message
}

# the model's pump current held at vhigh, as its cycles deliver it at FCLK with the bench's load
set ctotal [expr {$cout + 20.0e-12}]
set voc_model [expr {$vdd * (1.0 + $stages * $k) - $vt}]
set share [expr {1.0 - exp(-$cstage / ($stages * $ctotal))}]
set ihigh_model [expr {min($fclk * $ctotal * ($voc_model - $vhigh) * $share, $imax)}]

puts [format "voc_v = %.4f" $voc]
puts [format "rout_kohm = %.2f" [expr {$rout * 1e-3}]]
puts [format "k = %.4f" $k]
puts [format "vt_v = %.4f" $vt]
puts [format "cstage_pf = %.4f" [expr {$cstage * 1e12}]]
puts [format "cdrawn_pf = %.4f" [expr {[dict get $charge qstage] * 1e12}]]
puts [format "cnode_pf = %.4f" [expr {[dict get $charge qnodes] / $stages * 1e12}]]
puts [format "imax_ua = %.3f" [expr {$imax * 1e6}]]
puts [format "cout_pf = %.2f" [expr {$cout * 1e12}]]
puts [format "rdivider_kohm = %.1f" [expr {$rdivider * 1e-3}]]
puts [format "ipump_low_ua = %.3f" [expr {$current(low) * 1e6}]]
puts [format "ipump_mid_ua = %.3f" [expr {$current(mid) * 1e6}]]
puts [format "ipump_high_ua = %.3f" [expr {$current(high) * 1e6}]]
puts [format "ipump_high_model_ua = %.3f" [expr {$ihigh_model * 1e6}]]
puts [format "vout_open_line_v = %.4f" $open_line]
puts [format "vout_open_model_v = %.4f" $open_model]
puts [format "t_start_model_us = %.4f" $t_model]
puts [format "t_start_tran_us = %.4f" $t_tran]
puts [format "startup_err_signed_pct = %.3f" $error_pct]
puts [format "startup_err_pct = %.3f" [expr {abs($error_pct)}]]
foreach name {hold charge startup} value [list $hold $charge $startup] {
    puts [format "cpu_%s_s = %.1f" $name [dict get $value cpu_s]]
}
