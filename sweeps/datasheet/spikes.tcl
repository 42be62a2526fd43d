# NICOP datasheet: the reg bench with the macro's supply current split by block (command bench)
# Runs reg's own deck up to just past its step to 0 uA, with every block's VDD behind a 0 V source
# in a copy of the netlist (probe_supply.tcl), and prints, over reg's 5 uA window, each block's
# current at the instant of the highest supply current (split_BLOCK_ma) and its own highest
# (peak_BLOCK_ma), with that instant and the plates and clock there.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sweeps datasheet probe_supply.tcl]

proc fail {message} {
    puts stderr "spikes: $message"
    exit 2
}

foreach name {DIR HEADER NETLIST CORNER} {
    if {![info exists env(SIGNOFF_$name)]} {
        fail "SIGNOFF_$name is not set: run the bench under signoff"
    }
}
set work $env(SIGNOFF_DIR)

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc replace_once {text old new} {
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        fail "reg.sp no longer holds exactly one '$old'"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

# probed copies of the cells and of the macro's top level
if {[catch {probe::netlist [slurp $env(SIGNOFF_NETLIST)]} result]} {
    fail $result
}
lassign $result cells probes
set top [slurp [file join $root spice nicop.spice]]
if {![regexp {(?w)^\.subckt nicop .*?^\.ends nicop\M} $top top]} {
    fail "no subcircuit nicop in spice/nicop.spice"
}
lassign [probe::netlist $top] top top_probes
set probes [concat $probes $top_probes]

set channel [open [file join $work cells_probed.spice] w]
puts $channel $cells
close $channel

# probe vectors, from the macro's instance xdut; a flat (extracted) core has its probes itself.
# Each probe runs from VDD into its block, so its branch current is the block's supply current.
set flat [expr {[lsearch -index 0 $probes nicop_core] >= 0}]
set paths [dict create nicop xdut nicop_core xdut.xcore nicop_clkbuf xdut.xcore.xclkbuf \
    nicop_pump xdut.xcore.xpump]
set vectors {}
foreach probe $probes {
    lassign $probe subckt group
    if {$flat && $subckt in {nicop_clkbuf nicop_pump}} {
        continue
    }
    if {$subckt eq "nicop" && $group eq "core"} {
        continue
    }
    lappend vectors $group "i(v.[dict get $paths $subckt].vprobe_$group)"
}
if {[llength $vectors] < 20} {
    fail "only [expr {[llength $vectors] / 2}] blocks probed"
}

# reg's deck, stopped 0.3 us after its step to 0 uA, so that the 0 uA window still exists
set body [slurp [file join $root benches reg.sp]]
set body [replace_once $body ".include ../spice/nicop.spice\n" ""]
set body [replace_once $body ".include reg_stimulus.inc" \
    ".include \"[file join $root benches reg_stimulus.inc]\""]
set body [replace_once $body {v=v(elapsed) - {(t5 + t0 + t10)*1e6}} {v=v(elapsed) - {(t5 + 0.3u)*1e6}}]
set saves ".save v(xdut.CK) v(xdut.xcore.f1) v(xdut.xcore.f2) v(xdut.xcore.f3) v(xdut.xcore.f4)"
foreach {group vector} $vectors {
    append saves " $vector"
}
set body [replace_once $body ".option trtol=20" "$saves\n.option trtol=20"]

# the split, at the instant of the highest supply current in the 5 uA window
set split {
* supply split over the 5 uA window
if tstep gt 0
  let inwindow = (time ge treg1) * (time le tend5)
  let iwindow = idd * inwindow
  let ihigh = vecmax(iwindow)
  let index = vecmax((iwindow ge ihigh) * vector(npoints))
  let ipeak_split_ma = ihigh * 1e3
  let t_peak_us = time[index] * 1e6
  let ck_peak = v(xdut.CK)[index]
  let f1_peak = v(xdut.xcore.f1)[index]
  let f2_peak = v(xdut.xcore.f2)[index]
  let f3_peak = v(xdut.xcore.f3)[index]
  let f4_peak = v(xdut.xcore.f4)[index]
  print ipeak_split_ma t_peak_us ck_peak f1_peak f2_peak f3_peak f4_peak
}
set columns {}
foreach {group vector} $vectors {
    append split "  let block = $vector\n"
    append split "  let split_${group}_ma = block\[index\] * 1e3\n"
    append split "  meas tran peak_$group max block from=\$&treg1 to=\$&tend5\n"
    append split "  let peak_${group}_ma = peak_$group * 1e3\n"
    append split "  print split_${group}_ma peak_${group}_ma\n"
    lappend columns $vector
}
append split "  wrdata spikes.dat idd v(xdut.CK) v(xdut.xcore.f1) v(xdut.xcore.f2) v(xdut.xcore.f3) v(xdut.xcore.f4) [join $columns]\n"
append split "end\n\n"
set body [replace_once $body "* waveforms for the start-up plot of make sim\n" "$split* waveforms for the start-up plot of make sim\n"]

set lines [list "* datasheet spikes: reg with the supply split by block, at $env(SIGNOFF_CORNER)" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"[file join $work cells_probed.spice]\"" \
    ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
    ".include \"[file join $root spice nicop_wells.spice]\"" \
    $top \
    [join [lrange [split $body \n] 1 end] \n]]
set deck [file join $work spikes.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel

# one ngspice run, one thread; its figures go to signoff as printed
set log [file join $work spikes.log]
cd $work
if {[catch {exec ngspice -b $deck >& $log} message]} {
    puts stderr [exec tail -30 $log]
    fail "ngspice failed: $message"
}
set text [slurp $log]
if {![regexp {ipeak_split_ma\s*=} $text]} {
    puts stderr [exec tail -30 $log]
    fail "no split printed"
}
foreach line [split $text \n] {
    if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
        puts "$name = $value"
    }
}
