# Puts every block's VDD behind its own 0 V source, so that a bench can split the supply current
# by the cell that draws it. Works on the schematic (nicop_clkbuf and nicop_pump instances, named
# as in spice/) and on the extracted nicop_core (flat devices, each given to the block that drives
# the net on its channel). The product netlist is never touched: only a run's copy is rewritten.
#   tclsh probe_supply.tcl IN OUT    writes OUT and prints each probe as "subckt group"

namespace eval probe {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # clock buffer instances by block
    variable groups [dict create]
    foreach {group instances} {
        enable     {xenn xenbuf xenb xccgate}
        clock      {xckn xckp xckd}
        counter    {xcntrst xcntr xb0 xb1 xb2 xb3 xrdy}
        flag       {xreg}
        run        {xrund xrunq xgate xgn}
        nonoverlap {xp1low xp2low xp1buf xp2buf}
        phase      {xa1n xa2n xa1 xa2}
        stagger    {xd1drv xd2drv}
        predriver  {xx1 xx2 xx3 xx4}
        g1l        {xg1l}
        kick       {xk1 xk2 xk3}
        plate1     {xcc1 xp1 xn1 xcn1}
        plate2     {xcc2 xp2 xn2}
        plate3     {xcc3 xp3 xn3}
        plate4     {xcc4 xp4 xn4}
    } {
        foreach instance $instances {
            dict set groups $instance $group
        }
    }

    # pump: switch 0 and its start-up diode refill node 1 from VDD
    variable pump_groups [dict create xsw0 refill xsd0 refill]

    # macro top level
    variable top_groups [dict create xtmux tmux xcmp cmp xwells wells xcore core]
}

# node tokens of an instance line: between the name and the model (the last token before the
# first parameter); C and R lines have two nodes
proc probe::nodes {tokens} {
    set first [string index [lindex $tokens 0] 0]
    if {[string match -nocase {[cr]} $first]} {
        return [list 1 2]
    }
    set last [llength $tokens]
    for {set i 1} {$i < [llength $tokens]} {incr i} {
        if {[string first = [lindex $tokens $i]] >= 0} {
            set last $i
            break
        }
    }
    set indices {}
    for {set i 1} {$i < $last - 1} {incr i} {
        lappend indices $i
    }
    return $indices
}

proc probe::model {tokens} {
    set indices [nodes $tokens]
    return [string tolower [lindex $tokens [expr {[lindex $indices end] + 1}]]]
}

# nets of the schematic clock buffer, each with the block that drives it (outputs of kit cells and
# flops, both channel nets of the plate MOS); the pump's node 1 belongs to the refill
proc probe::net_groups {} {
    variable root
    variable groups
    set channel [open [file join $root spice nicop_clkbuf.spice]]
    set text [read $channel]
    close $channel
    set nets [dict create n1 refill]
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tokens 0]]
        if {![dict exists $groups $name]} {
            continue
        }
        set group [dict get $groups $name]
        set indices [nodes $tokens]
        set model [model $tokens]
        if {[string match sg13g2_* $model]} {
            set outputs [list [lindex $tokens [lindex $indices 0]]]
        } elseif {$model eq "nicop_dffr"} {
            set outputs [list [lindex $tokens [lindex $indices 5]] [lindex $tokens [lindex $indices 6]]]
        } else {
            set outputs [list [lindex $tokens [lindex $indices 0]] [lindex $tokens [lindex $indices 2]]]
        }
        foreach net $outputs {
            set net [string tolower $net]
            if {$net ni {vdd vss}} {
                dict set nets $net $group
            }
        }
    }
    return $nets
}

# block of a flat extracted device, from the net on its channel
proc probe::extracted_group {tokens nets} {
    variable groups
    set indices [nodes $tokens]
    set terminals {}
    foreach i $indices {
        lappend terminals [string tolower [lindex $tokens $i]]
    }
    set first [string tolower [string index [lindex $tokens 0] 0]]
    if {$first eq "c"} {
        return wiring
    }
    set model [model $tokens]
    if {![string match sg13_*mos $model]} {
        return wiring
    }
    lassign $terminals drain gate source bulk
    if {$source eq "vdd" && $drain ne "vdd"} {
        set net $drain
    } elseif {$drain eq "vdd" && $source ne "vdd"} {
        set net $source
    } else {
        return bulk
    }
    regsub {^(xclkbuf|xpump)_} $net {} net
    if {[regexp {^(x[a-z0-9]+)_} $net -> instance] && [dict exists $groups $instance]} {
        return [dict get $groups $instance]
    }
    if {[dict exists $nets $net]} {
        return [dict get $nets $net]
    }
    error "no block drives net $net of [lindex $tokens 0]"
}

proc probe::rewrite {tokens group} {
    foreach i [nodes $tokens] {
        if {[string equal -nocase [lindex $tokens $i] vdd]} {
            lset tokens $i VDD_$group
        }
    }
    return [join $tokens " "]
}

# returns the probed text and a list of {subckt group}
proc probe::netlist {text} {
    variable groups
    variable pump_groups
    variable top_groups
    set nets [net_groups]
    set lines [split $text \n]
    set output {}
    set probes {}
    set subckt ""
    set used {}
    set flat 0
    # the extracted core holds no xclkbuf instance
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+nicop_core\M} $line]} {
            set flat 1
        } elseif {[regexp -nocase {^\s*xclkbuf\s} $line]} {
            set flat 0
            break
        }
    }
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $tokens 0]]
        if {$head eq ".subckt"} {
            set subckt [string tolower [lindex $tokens 1]]
            set used {}
            lappend output $line
            continue
        }
        if {$head eq ".ends"} {
            foreach group $used {
                lappend output "vprobe_$group VDD VDD_$group 0"
                lappend probes [list $subckt $group]
            }
            set subckt ""
            set used {}
            lappend output $line
            continue
        }
        set touches 0
        if {$head ne "" && ![string match {[*.+]*} $head]} {
            foreach i [nodes $tokens] {
                if {[string equal -nocase [lindex $tokens $i] vdd]} {
                    set touches 1
                }
            }
        }
        if {!$touches || $subckt ni {nicop_clkbuf nicop_pump nicop_core nicop}} {
            lappend output $line
            continue
        }
        switch $subckt {
            nicop_clkbuf {
                if {![dict exists $groups $head]} {
                    error "nicop_clkbuf instance $head draws from VDD but has no block"
                }
                set group [dict get $groups $head]
            }
            nicop_pump {
                if {![dict exists $pump_groups $head]} {
                    error "nicop_pump instance $head draws from VDD but has no block"
                }
                set group [dict get $pump_groups $head]
            }
            nicop_core {
                if {!$flat} {
                    lappend output $line
                    continue
                }
                set group [extracted_group $tokens $nets]
            }
            nicop {
                if {![dict exists $top_groups $head]} {
                    error "nicop instance $head draws from VDD but has no block"
                }
                set group [dict get $top_groups $head]
            }
        }
        if {$group ni $used} {
            lappend used $group
        }
        lappend output [rewrite $tokens $group]
    }
    return [list [join $output \n] $probes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv in out
    set channel [open $in]
    set text [read $channel]
    close $channel
    lassign [probe::netlist $text] probed probes
    set channel [open $out w]
    puts -nonewline $channel $probed
    close $channel
    foreach probe $probes {
        puts $probe
    }
}
