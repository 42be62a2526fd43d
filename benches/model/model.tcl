# NICOP model bench: Voc, Rout and C of the pump from core runs, start-up of the model against the macro's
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

# hold voltages: the middle and the top of the start-up range
set vlow 1.2
set vhigh 2.4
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
    hold_low [deck hold_low hold.sp [dict create vhold $vlow]] \
    hold_high [deck hold_high hold.sp [dict create vhold $vhigh]] \
    charge [deck charge charge.sp [dict create vlow $vlow vhigh $vhigh]]]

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
    set low [spice_figures [log_text hold_low] {ipump_a ipump_b idiv_avg}]
    set high [spice_figures [log_text hold_high] {ipump_a ipump_b idiv_avg}]
    set charge [spice_figures [log_text charge] {ilow ihigh charge}]
    set startup [spice_figures [log_text startup] {t_start_us}]

    # pump alone: the dividers are the model's own resistor
    set ilow [settled_current [dict get $low ipump_a] [dict get $low ipump_b] $settling]
    set ihigh [settled_current [dict get $high ipump_a] [dict get $high ipump_b] $settling]
    lassign [thevenin $vlow $ilow $vhigh $ihigh] voc rout
    set rdivider [expr {$vhigh / [dict get $high idiv_avg]}]
    set cout [ramp_capacitance [dict get $charge charge] [dict get $charge ilow] [dict get $charge ihigh] \
        $vlow $vhigh 0.2e-6 0.8e-6]
    set t_tran [dict get $startup t_start_us]
} message]} {
    fail $message
}

# the model in Icarus at these figures
set binary [file join $work startup_tb.vvp]
set parameters [list VOC=$voc ROUT=$rout COUT=$cout RDIVIDER=$rdivider VDDCORNER=$vdd VREFCORNER=$vref]
set command [list iverilog -g2012 -o $binary]
foreach parameter $parameters {
    lappend command -Pstartup_tb.$parameter
}
lappend command [file join $root model nicop.sv] [file join $root benches model startup_tb.sv]
if {[catch {exec {*}$command 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $binary 2>@1} text]} {
    fail "vvp: $text"
}
set channel [open [file join $work icarus.log] w]
puts $channel $text
close $channel
if {[catch {
    set t_model [icarus_start $text]
    set error_pct [start_error_pct $t_model $t_tran]
} message]} {
    fail $message
}

puts [format "voc_v = %.4f" $voc]
puts [format "rout_kohm = %.2f" [expr {$rout * 1e-3}]]
puts [format "cout_pf = %.2f" [expr {$cout * 1e12}]]
puts [format "rdivider_kohm = %.1f" [expr {$rdivider * 1e-3}]]
puts [format "ipump_low_ua = %.3f" [expr {$ilow * 1e6}]]
puts [format "ipump_high_ua = %.3f" [expr {$ihigh * 1e6}]]
puts [format "t_start_model_us = %.4f" $t_model]
puts [format "t_start_tran_us = %.4f" $t_tran]
puts [format "startup_err_signed_pct = %.3f" $error_pct]
puts [format "startup_err_pct = %.3f" [expr {abs($error_pct)}]]
foreach name {hold_low hold_high charge startup} value [list $low $high $charge $startup] {
    puts [format "cpu_%s_s = %.1f" $name [dict get $value cpu_s]]
}
