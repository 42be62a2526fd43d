# nicop_core on the kit's device generators, in microns
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/nicop_core.tcl

crashbackups stop
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname rename (UNNAMED) nicop_core
load nicop_core

# geometry helpers

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# stacked vias from metal lo to metal hi (6 is TopMetal1); sx, sy the via box
proc via {x y lo hi {sx 0.4} {sy 0.4}} {
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level == 5} {
            rect m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect m6 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
            rect via5 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
        } else {
            rect via$level [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
        }
    }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# device placement
# Cells are generated away from the drawing and then moved, since Magic refuses a cell placed
# on an exact copy of itself. Each generated cell is symmetric about its origin, so its
# source/drain columns sit (k - nf/2) finger pitches from the centre, its gate bars (Metal2)
# w/2 + 0.22 above and below.

proc place {name cx cy} {
    select cell $name
    set b [box values]
    set hx [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set hy [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [expr {$cx - $hx}]um [expr {$cy - $hy}]um
    select clear
}

proc mos {name type cx cy w l {nf 1}} {
    box -500um -500um -500um -500um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 conn_gates [expr {$nf > 1}]
    place $name $cx $cy
    set ::dev($name) [list $cx $cy $w $l $nf]

    # a single finger's gate bars are under the Metal2 minimum area: give both their stubs
    if {$nf == 1} {
        gatestub $name 1
        gatestub $name -1
    }
}

proc col {name k} {
    lassign $::dev($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc gatey {name side} {
    lassign $::dev($name) cx cy w l nf
    return [expr {$cy + $side * ($w / 2.0 + 0.22)}]
}

# gate wires run 0.45 um beyond the bar, clear of the source/drain strips
proc gateout {name side} {
    return [expr {[gatey $name $side] + $side * 0.45}]
}

proc cap {name cx cy side} {
    box -500um -500um -500um -500um
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75
    place $name $cx $cy
}

# source or drain column k of a device onto a Metal3 track at y
proc tap {name k y} {
    via [col $name $k] $y 2 3 0.3 0.3
}

# gate (side 1 top, -1 bottom) onto Metal3 at x, on its outer wire
proc gatetap {name side x} {
    set y [gateout $name $side]
    via $x $y 2 3 0.3 0.29
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

# gate stub and wire on Metal2
# The stub is as wide as the bar, or 0.5 um for one finger: a narrower one leaves notches under
# 0.21 um (M2.b).
proc gatestub {name side} {
    lassign $::dev($name) cx cy w l nf
    set hw [expr {$nf > 1 ? $nf * ($l + 0.38) / 2.0 : 0.25}]
    set y1 [gatey $name $side]
    set y2 [expr {[gateout $name $side] + $side * 0.145}]
    rect m2 [expr {$cx - $hw}] [expr {min($y1, $y2)}] [expr {$cx + $hw}] [expr {max($y1, $y2)}]
    return $hw
}

proc gatewire {name side x} {
    lassign $::dev($name) cx
    set hw [gatestub $name $side]
    set y [gateout $name $side]
    if {$x > $cx} {
        rect m2 [expr {$cx - $hw}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    } else {
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$cx + $hw}] [expr {$y + 0.145}]
    }
}

# n-well with its tie ring; the box is the ring's contact centreline
# The generator's ring diffusion is 0.3 um, and its thick-oxide band comes out under the
# 0.86 um minimum (TGO.f), so we widen the diffusion to 0.44 um first. The band must also
# overlap the devices' thick oxide or clear it by 0.86 um (TGO.e): the ring sits 1.4 um
# outside the gate of the widest device.
proc well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    foreach y [list $y1 $y2] { rect hvnsd [expr {$x1 - 0.22}] [expr {$y - 0.22}] [expr {$x2 + 0.22}] [expr {$y + 0.22}] }
    foreach x [list $x1 $x2] { rect hvnsd [expr {$x - 0.22}] [expr {$y1 - 0.22}] [expr {$x + 0.22}] [expr {$y2 + 0.22}] }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::hvnwell_draw
}

# substrate tie strip
proc ptap {x y1 y2 {hv 1}} {
    box [expr {$x - 0.15}]um ${y1}um [expr {$x + 0.15}]um ${y2}um
    if {$hv} { sg13g2::hvsubconn_draw } else { sg13g2::subconn_draw }
}

# one 62 um column a stage, from the bottom: reservoir pair, stage capacitor and its plate
# driver, node channel, switch well, supply rails, logic row
set pitch 62.0
set cy 182.0
set rows(res) {29.45 89.95}
set stagecap_y 140.85
set track {163.0 165.5 168.0 170.5}
set vss_rail 190.5
set vdd_rail 192.5
set logic_y 199.0

# reservoir, 8 x 57.7 um
# One MIM may not exceed 5625 um2 (MIM.g), so the 81.6 um squares of the plan are split in two.
for {set s 0} {$s < 4} {incr s} {
    set x [expr {$s * $pitch}]
    foreach y $rows(res) r {0 1} {
        cap cr${s}${r} [expr {$x + 29.45}] $y 57.7
    }
    # plate straps
    rect m5 [expr {$x + 20}] 58 [expr {$x + 39}] 62
    rect m6 [expr {$x + 20}] 57 [expr {$x + 39}] 63
    if {$s < 3} {
        foreach y $rows(res) {
            rect m5 [expr {$x + 58}] [expr {$y - 10}] [expr {$x + 63}] [expr {$y + 10}]
            rect m6 [expr {$x + 57.5}] [expr {$y - 10}] [expr {$x + 63.5}] [expr {$y + 10}]
        }
    }
}

# switch stage s
# Its well is on its output node, with the inverter NMOS and a substrate tie beside it. Metal3
# tracks run across the devices, and Metal4 drops take them down to the node channel.
proc stage {s} {
    global pitch cy vss_rail
    set x [expr {$s * $pitch}]

    # switch, start-up diode, gate inverter
    mos sd$s sg13_hv_pmos [expr {$x + 3.2}] $cy 2 0.4
    mos sw$s sg13_hv_pmos [expr {$x + 6.6}] $cy 8 0.4 2
    mos ip$s sg13_hv_pmos [expr {$x + 10.2}] $cy 4 0.4
    mos in$s sg13_hv_nmos [expr {$x + 17.0}] $cy 4 0.45
    well [expr {$x + 0.8}] [expr {$cy - 5.4}] [expr {$x + 12.6}] [expr {$cy + 5.4}]
    ptap [expr {$x + 19.65}] [expr {$cy - 3.0}] $vss_rail

    # output node and well
    set y [expr {$cy + 0.45}]
    hwire m3 $y [expr {$x + 0.8}] [col ip$s 1]
    foreach {d k} [list sw$s 0 sw$s 2 sd$s 0 ip$s 1] { tap $d $k $y }
    via [expr {$x + 0.8}] $y 1 3
    gatetap sd$s 1 [expr {$x + 3.2}]
    vwire m3 [expr {$x + 3.2}] $y [gateout sd$s 1]

    # input node
    set y [expr {$cy - 0.45}]
    hwire m3 $y [expr {$x + 1.8}] [col sw$s 1]
    tap sw$s 1 $y
    tap sd$s 1 $y

    # switch gate
    set y [expr {$cy + 1.4}]
    hwire m3 $y [expr {$x + 8.6}] [col in$s 0]
    tap ip$s 0 $y
    tap in$s 0 $y
    gatewire sw$s 1 [expr {$x + 8.6}]
    gatetap sw$s 1 [expr {$x + 8.6}]
    vwire m3 [expr {$x + 8.6}] $y [gateout sw$s 1]

    # inverter input
    gatewire ip$s -1 [expr {$x + 17.0}]
    via [expr {$x + 14.5}] [gateout ip$s -1] 2 4 0.6 0.29

    # inverter NMOS source
    set y [expr {$cy - 0.45}]
    hwire m3 $y [col in$s 1] [expr {$x + 18.6}]
    tap in$s 1 $y
}

for {set s 0} {$s < 4} {incr s} { stage $s }

# node channel
proc drop {x y t} {
    via $x $y 3 4
    vwire m4 $x $y $t
    via $x $t 4 5
}

lassign $track t1 t2 t3 t4
foreach {net t x1 x2} [list n1 $t1 4.6 142.6  n2 $t2 66.6 204.6  n3 $t3 128.6 200.5  F2 $t3 14.5 107.745  n4 $t4 190.6 212.3] {
    hwire m5 $t $x1 $x2 1.0
}
for {set s 0} {$s < 4} {incr s} {
    set x [expr {$s * $pitch}]
    set t [lindex $track $s]
    drop [expr {$x + 4.6}] [expr {$cy + 0.45}] $t
    if {$s > 0} {
        set tin [lindex $track [expr {$s - 1}]]
        drop [expr {$x + 1.8}] [expr {$cy - 0.45}] $tin
        vwire m4 [expr {$x + 14.5}] [gateout ip$s -1] $tin
        via [expr {$x + 14.5}] $tin 4 5
    }
}
drop [expr {2 * $pitch + 18.6}] [expr {$cy - 0.45}] $t1
drop [expr {3 * $pitch + 18.6}] [expr {$cy - 0.45}] $t2
vwire m4 14.5 [gateout ip0 -1] $t3
via 14.5 $t3 4 5

# stage capacitors
for {set s 0} {$s < 4} {incr s} {
    set x [expr {$s * $pitch + 18.85}]
    cap cs$s $x $stagecap_y 36.5
    set t [lindex $track $s]
    vwire m6 $x 158.5 $t 2.0
    via $x $t 5 6
}

# turn-off kick capacitor of stage s, right of the gate inverter
# The top plate goes down to the switch gate's Metal3 wire, extended past the substrate tie. The
# bottom plate leaves on Metal5 to a Metal4 drop from the logic row, x + 32. Stage 3's capacitor
# lies over the output diode, which has no Metal5 there.
proc kick {s} {
    global pitch cy logic_y
    set x [expr {$s * $pitch}]
    set y [expr {$cy + 1.4}]
    set xv [expr {$x + 22.0}]
    set xc [expr {$x + 27.0}]
    set xk [expr {$x + 32.0}]
    cap kc$s $xc $y 5

    # top plate
    hwire m3 $y [col in$s 0] $xv
    via $xv $y 3 6
    rect m6 [expr {$xv - 1.2}] [expr {$y - 1.2}] $xc [expr {$y + 1.2}]

    # bottom plate
    rect m5 [expr {$xc + 2.5}] [expr {$y - 0.5}] [expr {$xk + 0.5}] [expr {$y + 0.5}]
    via $xk $y 4 5
    vwire m4 $xk $y $logic_y
}

for {set s 1} {$s < 4} {incr s} { kick $s }

# stage 0 input and inverter source
via 1.8 [expr {$cy - 0.45}] 3 4
vwire m4 1.8 [expr {$cy - 0.45}] $vdd_rail
via 1.8 $vdd_rail 2 4
hwire m3 [expr {$cy - 0.45}] 18.6 19.65
via 19.65 [expr {$cy - 0.45}] 1 3

# stage 1 inverter source, G1L
set x [expr {$pitch + 18.6}]
via $x [expr {$cy - 0.45}] 3 4
vwire m4 $x [expr {$cy - 0.45}] $logic_y

# output diode in its own well
set x 215.0
mos od sg13_hv_pmos $x $cy 10 0.4 4
well 211.5 [expr {$cy - 6.4}] 218.5 [expr {$cy + 6.4}]
set y [expr {$cy + 0.45}]
hwire m3 $y 211.5 249.5
foreach k {0 2 4} { tap od $k $y }
via 211.5 $y 1 3
gatewire od 1 $x
gatetap od 1 $x
vwire m3 $x $y [gateout od 1]
set y [expr {$cy - 0.45}]
hwire m3 $y 212.3 [col od 3]
foreach k {1 3} { tap od $k $y }
drop 212.3 $y $t4

# discharge
mos dis sg13_hv_nmos 224.0 $cy 4 0.45
tap dis 0 [expr {$cy + 0.45}]
ptap 226.5 [expr {$cy - 3.0}] $vss_rail
hwire m3 [expr {$cy - 0.45}] [col dis 1] 226.5
tap dis 1 [expr {$cy - 0.45}]
via 226.5 [expr {$cy - 0.45}] 1 3
gatewire dis -1 228.5
via 228.5 [gateout dis -1] 2 4
vwire m4 228.5 [gateout dis -1] $logic_y

# VOUT up the right edge
rect m6 243.0 80.0 251.0 100.0
vwire m6 249.5 80.0 [expr {$cy + 0.45}] 3.0
via 249.5 [expr {$cy + 0.45}] 3 6

# supply rails
hwire m2 $vss_rail 0.0 246.0 1.0
hwire m2 $vdd_rail 0.0 246.0 1.0
foreach x {19.65 81.65 143.65 205.65 226.5} { via $x $vss_rail 1 2 }
via 244.0 $vss_rail 2 4
vwire m4 244.0 $vss_rail 117.0
via 244.0 117.0 4 5

# plate driver k beside its capacitor; widths are the netlist's totals
# The plate PMOS has four fingers with the plate on columns 1 and 3, so column 1 sits over the
# NMOS drain and one Metal4 line joins them. The charge control has two, the node s on its middle.
proc driver {s wcc wp wn} {
    global pitch vdd_rail logic_y
    set k [expr {$s + 1}]
    set x [expr {$s * $pitch}]
    set yp 150.0
    set yn 132.0
    set wpf [expr {$wp / 4.0}]
    set wccf [expr {$wcc / 2.0}]
    mos xp$k sg13_lv_pmos [expr {$x + 46.255}] $yp $wpf 0.13 4
    mos xcc$k sg13_lv_pmos [expr {$x + 49.0}] $yp $wccf 0.3 2
    mos xn$k sg13_lv_nmos [expr {$x + 46.0}] $yn $wn 0.13
    set hy [expr {max($wpf, $wccf) / 2.0 + 1.3}]
    box [expr {$x + 43.5}]um [expr {$yp - $hy}]um [expr {$x + 51.5}]um [expr {$yp + $hy}]um
    sg13g2::nwell_draw
    ptap [expr {$x + 53.5}] 126.0 138.0 0

    # charge-control node
    set y [expr {$yp + 0.45}]
    hwire m3 $y [col xp$k 0] [col xcc$k 1]
    foreach c {0 2 4} { tap xp$k $c $y }
    tap xcc$k 1 $y

    # VDD
    set y [expr {$yp - 0.45}]
    hwire m3 $y [col xcc$k 0] [expr {$x + 51.5}]
    tap xcc$k 0 $y
    tap xcc$k 2 $y
    via [expr {$x + 51.5}] $y 1 4
    vwire m4 [expr {$x + 51.5}] $y $vdd_rail
    via [expr {$x + 51.5}] $vdd_rail 2 4

    # plate, up to the logic row too
    set xf [col xp$k 1]
    set y [expr {$yp - 1.4}]
    hwire m3 $y $xf [col xp$k 3]
    via [col xp$k 3] $y 2 3 0.3 0.5
    via $xf $y 2 4 0.3 0.5
    via $xf [expr {$yn + 0.25}] 2 4 0.3 0.5
    vwire m4 $xf [expr {$yn + 0.25}] $y
    via $xf 140.0 4 5
    rect m5 [expr {$x + 37.5}] 139.0 [expr {$xf + 0.3}] 141.0
    vwire m4 $xf $y $logic_y

    # driver input
    set xg [expr {$x + 44.0}]
    gatewire xp$k -1 $xg
    gatewire xn$k 1 $xg
    via $xg [gateout xp$k -1] 2 4 0.3 0.5
    via $xg [gateout xn$k 1] 2 4 0.3 0.5
    vwire m4 $xg [gateout xn$k 1] $logic_y

    # charge-control gate
    set xc [expr {$x + 49.0}]
    gatewire xcc$k 1 $xc
    via $xc [gateout xcc$k 1] 2 4 0.3 0.5
    vwire m4 $xc [gateout xcc$k 1] $logic_y
    via $xc 196.0 3 4

    # substrate tie to the reservoir's VSS plates
    via [expr {$x + 53.5}] 127.0 1 5
    rect m5 [expr {$x + 52.5}] 117.0 [expr {$x + 54.5}] 128.0
}

driver 0 7.5 24 3
driver 1 7.5 24 1.5
driver 2 7.5 24 1.5
driver 3 5 16 1.5

# plate NMOS sources, F1's through its charge control
mos xcn1 sg13_lv_nmos 50.5 132.0 1.5 0.3
hwire m3 131.55 [col xn1 1] [col xcn1 0]
tap xn1 1 131.55
tap xcn1 0 131.55
hwire m3 132.45 [col xcn1 1] 53.5
tap xcn1 1 132.45
via 53.5 132.45 1 3
# its gate on the bottom side of F1's well ring, at VDD
set y [expr {150.0 - 3.0 - 1.3}]
vwire m2 50.5 [gateout xcn1 1] $y
via 50.5 $y 1 2
for {set k 2} {$k <= 4} {incr k} {
    set x [expr {($k - 1) * $pitch}]
    hwire m3 131.55 [col xn$k 1] [expr {$x + 53.5}]
    tap xn$k 1 131.55
    via [expr {$x + 53.5}] 131.55 1 3
}

# F2 to stage 0's gate inverter
via [col xp2 1] $t3 4 5

# charge-control gates joined below the logic row
hwire m3 196.0 49.0 235.0

# flip-flop nicop_dffr, drawn once as its own cell
# Each P device sits over its N partner. Sources, drains and gates come into the channel between
# the rows on Metal4 and meet one Metal3 track a net there; the supplies go out to Metal3 rails.
# At 0.5 um the generator's gate via comes within 0.12 um of the source and drain Metal2 (M2.b),
# so these devices are drawn without their vias and we take every terminal up from Metal1. A gate
# leaves on Metal1 0.8 um to the right of its centre, clear of the source and drain columns, and
# 1.31 um for the N device of the two pairs whose gates differ. Where a P and an N
# terminal share a column on different nets, the P net's track lies above the N net's.
# Ports leave the bottom edge on Metal4: D, C, CN, R and RB at the left, Q and QN at the right.
set dffr(yn) 1.6
set dffr(yp) 10.8
set dffr(vdd) 12.4
set dffr(tracks) {Q {mx sx} QN CN C D R RB m mb mq s}
set dffr(ports) {D 0.4 C 0.91 CN 1.42 R 1.93 RB 2.44}

# P device left, gate, right over N device left, gate, right; 1 for a separate N gate column
set dffr(pairs) {
    {min_p D C m          min_n D CN m          0}
    {mnand_pa VDD m mq    mnand_na mx m mq      0}
    {mnand_pb mq RB VDD   mnand_nb mx RB VSS    0}
    {minv_p VDD mq mb     minv_n VSS mq mb      0}
    {mhold_p mb CN m      mhold_n mb C m        1}
    {sin_p mq CN s        sin_n mq C s          1}
    {snor_pa VDD R sx     snor_nb VSS R Q       0}
    {snor_pb sx s Q       snor_na VSS s Q       0}
    {sinv_p VDD Q QN      sinv_n VSS Q QN       0}
    {shold_p QN C s       shold_n QN CN s       0}
}

proc dffr_track {net} {
    set k 0
    foreach t $::dffr(tracks) {
        if {$net in $t} { return [expr {3.2 + 0.55 * $k}] }
        incr k
    }
    error "no track for $net"
}

# one terminal onto its track or rail, from a point of the device row
proc dffr_join {net x y} {
    switch $net {
        VDD { set t $::dffr(vdd) }
        VSS { set t 0.0 }
        default {
            set t [dffr_track $net]
            lappend ::dffr_span($net) $x
        }
    }
    vwire m4 $x $y $t
    via $x $t 3 4 0.3 0.3
}

# a PMOS terminal at (x1, yp) and an NMOS one at (x2, yn): one drop where they share a net
proc dffr_pair {np nq x1 yp x2 yn} {
    if {$np eq $nq} {
        vwire m4 $x1 $yn $yp
        dffr_join $np $x1 $yp
    } else {
        dffr_join $np $x1 $yp
        dffr_join $nq $x2 $yn
    }
}

# a 0.5/0.13 um device with its gate's Metal1 run out to gateout on the side toward the channel
proc dffr_mos {name type cx cy side} {
    box -500um -500um -500um -500um
    magic::gencell sg13g2::$type $name w 0.5 l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
    place $name $cx $cy
    rect m1 [expr {$cx - 0.15}] [expr {min($cy + $side * 0.47, $cy + $side * 0.92)}] \
        [expr {$cx + 0.15}] [expr {max($cy + $side * 0.47, $cy + $side * 0.92)}]

    # the other gate contact alone is under the Metal1 minimum area
    rect m1 [expr {$cx - 0.15}] [expr {min($cy - $side * 0.47, $cy - $side * 0.75)}] \
        [expr {$cx + 0.15}] [expr {max($cy - $side * 0.47, $cy - $side * 0.75)}]
}

proc dffr_cell {} {
    global dffr
    load nicop_dffr
    lassign [list $dffr(yn) $dffr(yp) $dffr(vdd)] yn yp vdd
    array unset ::dffr_span
    set cx 3.3
    foreach pair $dffr(pairs) {
        lassign $pair pn pl pg pr nn nl ng nr wide
        dffr_mos $pn sg13_lv_pmos $cx $yp -1
        dffr_mos $nn sg13_lv_nmos $cx $yn 1

        # sources and drains
        foreach side {-1 1} np [list $pl $pr] nq [list $nl $nr] {
            set x [expr {$cx + $side * 0.255}]
            foreach y [list $yp $yn] {
                via $x $y 1 2 0.3 0.3
                via $x $y 2 4 0.3 0.5
            }
            dffr_pair $np $nq $x $yp $x $yn
        }

        # gates
        set xp [expr {$cx + 0.8}]
        set xn [expr {$cx + ($wide ? 1.31 : 0.8)}]
        set gp [expr {$yp - 0.92}]
        set gn [expr {$yn + 0.92}]
        rect m1 [expr {$cx - 0.15}] [expr {$gp - 0.15}] [expr {$xp + 0.15}] [expr {$gp + 0.15}]
        rect m1 [expr {$cx - 0.15}] [expr {$gn - 0.15}] [expr {$xn + 0.15}] [expr {$gn + 0.15}]
        via $xp $gp 1 4 0.3 0.5
        via $xn $gn 1 4 0.3 0.5
        dffr_pair $pg $ng $xp $gp $xn $gn
        set last $cx
        set cx [expr {$cx + ($wide ? 2.21 : 1.7)}]
    }

    # ports
    set ports $dffr(ports)
    lappend ports Q [expr {$last + 1.31}] QN [expr {$last + 1.82}]
    set width [expr {$last + 2.25}]
    set dffr(width) $width
    set dffr(portx) $ports
    foreach {name x} $ports {
        dffr_join $name $x -0.6
        pin $name m4 $x -0.45
    }

    # tracks
    foreach net [array names ::dffr_span] {
        set xs $::dffr_span($net)
        hwire m3 [dffr_track $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # rails, substrate tie and well
    hwire m3 0.0 0.0 $width 0.6
    hwire m3 $vdd 0.0 $width 0.6
    box 2.9um -0.15um [expr {$width - 0.3}]um 0.15um
    sg13g2::subconn_draw
    box 2.9um [expr {$vdd - 0.15}]um [expr {$width - 0.7}]um [expr {$vdd + 0.15}]um
    paint nsc
    box grow c 0.07um
    paint nsd
    rect m1 2.85 [expr {$vdd - 0.15}] [expr {$width - 0.65}] [expr {$vdd + 0.15}]
    rect nwell 2.4 [expr {$yp - 1.2}] [expr {$width - 0.1}] [expr {$vdd + 0.6}]
    for {set x 3.5} {$x < $width - 0.5} {set x [expr {$x + 3.4}]} {
        via $x 0.0 1 3 0.5 0.3
        via $x $vdd 1 3 0.5 0.3
    }
    pin VSS m3 1.0 0.0
    pin VDD m3 1.0 $vdd
    load nicop_core
}

dffr_cell

# logic row
# The kit's cells sit in one row above a channel of Metal3 tracks that leads to the plate
# drivers and the ports. A second channel above them leads to the flip-flops, the delay
# resistors and their MIMs. Cell pins reach the tracks on Metal2, flip-flop ports, resistors and
# driver inputs on Metal4. Each net's track is chosen by hand below; `route` only checks that
# two nets never share a stretch of track.
set row1_y 205.8
set row2_y 215.7
set ch1 {199.6 0.55}
set ch2 {210.0 0.55}
set rowx 100.0

array set stdwidth {
    sg13g2_inv_1 1.44 sg13g2_inv_2 1.92 sg13g2_nor2_1 1.92 sg13g2_nand2_1 1.92
    sg13g2_nand3_1 2.4 sg13g2_buf_1 1.92 sg13g2_and2_2 2.88 sg13g2_fill_1 0.48
}

# pin access points on the cells' Metal1 pins
# nor2 and nand3 have their output over an input column: Yu serves an output taken up, Yd one
# taken down, and the input below or above it must leave the other way.
array set stdpin {
    sg13g2_inv_1,A {0.4675 1.685}   sg13g2_inv_1,Y {0.97 1.685}
    sg13g2_inv_2,A {0.445 1.685}    sg13g2_inv_2,Y {1.35 1.685}
    sg13g2_nor2_1,A {0.515 1.685}   sg13g2_nor2_1,B {1.4125 1.685}
    sg13g2_nor2_1,Yu {1.41 2.7}     sg13g2_nor2_1,Yd {1.02 0.9}
    sg13g2_nand2_1,A {1.435 1.685}  sg13g2_nand2_1,B {0.475 1.685}  sg13g2_nand2_1,Y {0.96 1.3}
    sg13g2_nand3_1,A {1.95 1.6975}  sg13g2_nand3_1,B {1.03 1.6975}  sg13g2_nand3_1,C {0.475 1.6975}
    sg13g2_nand3_1,Yu {1.925 2.76}
    sg13g2_buf_1,A {0.4825 2.095}   sg13g2_buf_1,X {1.45 2.6}
    sg13g2_and2_2,A {0.4425 0.6825} sg13g2_and2_2,B {0.975 1.67}    sg13g2_and2_2,X {1.94 2.7}
    sg13g2_fill_1,F {0.24 1.9}
}

proc std {name type} {
    global rowx row1_y
    getcell $type child 0 0 parent ${rowx}um ${row1_y}um
    identify $name
    set ::inst($name) [list $type $rowx $row1_y]
    set rowx [expr {$rowx + $::stdwidth($type)}]
}

proc ff {name x} {
    getcell nicop_dffr child 0 0 parent ${x}um $::row2_y
    identify $name
    set ::inst($name) [list nicop_dffr $x $::row2_y]
}

# delay resistor and its MIM, both ends of the resistor taken down on Metal4
proc delay {name x} {
    global row2_y
    box -500um -500um -500um -500um
    magic::gencell sg13g2::rhigh r$name w 0.5 l 10 bar 0 guard 0
    place r$name $x [expr {$row2_y + 6.2}]
    set lo [expr {$row2_y + 0.92}]
    set hi [expr {$row2_y + 11.48}]
    # the generator's terminal pads are under the Metal2 minimum area
    foreach y [list $lo $hi] {
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    }
    via $x $lo 2 3 0.2 0.2
    rect m3 [expr {$x - 0.15}] [expr {$lo - 0.25}] [expr {$x + 0.15}] [expr {$lo + 0.25}]
    via $x $lo 3 4 0.3 0.3
    via $x $hi 2 3 0.2 0.2
    hwire m3 $hi $x [expr {$x + 0.7}]
    via [expr {$x + 0.7}] $hi 3 4 0.3 0.3
    via $x $hi 3 6

    set cx [expr {$x + 5.4}]
    cap c$name $cx [expr {$row2_y + 7.6}] 7
    rect m6 [expr {$x - 1.2}] [expr {$row2_y + 9.5}] $cx [expr {$hi + 1.2}]
    rect m5 [expr {$cx - 0.5}] [expr {$row2_y - 0.2}] [expr {$cx + 0.5}] [expr {$row2_y + 3.6}]
    via $cx $row2_y 3 5
    set ::inst($name) [list delay $x $row2_y]
}

proc channel {n} {
    lassign [set ::ch$n] y0 dy
    return $y0
}

# one net on track k of channel n (1 below the cells, 2 above)
# Ends: cell.pin from the row, ft:cell through a fill cell, ff:cell.port from a flip-flop,
# lo:name and hi:name from a delay resistor, drv:x from a driver input or a kick capacitor up to
# y = 199, vdd:x from the cells' VDD rail, edge: the left edge of the macro.
proc route {net n k ends} {
    lassign [set ::ch$n] y0 dy
    set t [expr {$y0 + $k * $dy}]
    set xs {}
    foreach end $ends {
        switch -glob $end {
            ft:* {
                lassign $::inst([string range $end 3 end]) type x0 y
                set x [expr {$x0 + 0.24}]
                set ym [expr {$y + 1.9}]
                vwire m2 $x $ym [expr {$n == 1 ? $t - 0.1 : $t + 0.1}] 0.2
                via $x $t 2 3 0.2 0.3
            }
            ff:* {
                lassign [split [string range $end 3 end] .] cell port
                lassign $::inst($cell) type x0 y
                set x [expr {$x0 + [dict get $::dffr(portx) $port]}]
                vwire m4 $x [expr {$y - 0.6}] [expr {$t - 0.1}]
                via $x $t 3 4 0.3 0.3
            }
            lo:* - hi:* {
                lassign $::inst([string range $end 3 end]) type x0 y
                if {[string match lo:* $end]} {
                    set x $x0
                    set ye [expr {$y + 0.92}]
                } else {
                    set x [expr {$x0 + 0.7}]
                    set ye [expr {$y + 11.48}]
                }
                vwire m4 $x $ye [expr {$t - 0.1}]
                via $x $t 3 4 0.3 0.3
            }
            drv:* {
                set x [string range $end 4 end]
                vwire m4 $x 199.0 [expr {$t + 0.1}]
                via $x $t 3 4 0.3 0.3
            }
            vdd:* {
                set x [string range $end 4 end]
                set y [expr {$::row1_y + 3.78}]
                via $x $y 1 2 0.2 0.3
                vwire m2 $x $y [expr {$t + 0.1}] 0.2
                via $x $t 2 3 0.2 0.3
            }
            edge {
                set x 0.0
            }
            default {
                lassign [split $end .] cell port
                lassign $::inst($cell) type x0 y
                lassign $::stdpin($type,$port) dx dy
                set x [expr {$x0 + $dx}]
                set y [expr {$y + $dy}]
                via $x $y 1 2 0.2 0.3
                vwire m2 $x $y [expr {$n == 1 ? $t - 0.1 : $t + 0.1}] 0.2
                via $x $t 2 3 0.2 0.3
            }
        }
        lappend xs $x
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    foreach {a b other} [lindex [array get ::tracks $n,$k] 1] {
        if {$x1 < $b + 0.6 && $x2 > $a - 0.6} { error "$net and $other share track $k of channel $n" }
    }
    lappend ::tracks($n,$k) $x1 $x2 $net
    hwire m3 $t $x1 $x2
}

# cells, left to right
# xreg and xg1l keep the places of the wider cells they replaced (an and2_2 and an inv_2), filled,
# so that every track to their right stays where it was
foreach {name type} {
    xckn inv_1  xckp inv_1  xckd inv_1  xgate nor2_1  xgn inv_1  xenn inv_1  xenbuf inv_1
    xcntrst nor2_1  xcntr inv_1  xrund nor2_1  xft fill_1  xreg nor2_1  xfreg1 fill_1  xfreg2 fill_1  xenb inv_2  xccgate inv_1
    xp1low nor2_1  xp1buf buf_1  xp2low nor2_1  xp2buf buf_1
    xa1n nand3_1  xa1 inv_1  xd1drv inv_1  xx1 inv_1  xg1l inv_1  xfg1l fill_1  xx3 nand2_1  xk1 inv_1  xk3 nand2_1
    xa2n nand3_1  xa2 inv_1  xd2drv inv_1  xx2 inv_1  xx4 nand2_1  xk2 inv_1
} { std $name sg13g2_$type }
set row1_end $rowx

# flip-flops, then the delays: non-overlap p1 and p2, stagger 1 and 2
foreach name {xb0 xb1 xb2 xb3 xrdy xrun} x {14.0 36.4 58.8 81.2 103.6 126.0} { ff $name $x }
foreach name {p1 p2 d1 d2} x {151.0 162.6 174.2 185.8} { delay $name $x }

# channel 1: ports, driver inputs and plates
route CK 1 0 {edge xckn.A}
route g 1 0 {xgate.Yd xgn.A xa1n.A}
route x3 1 0 {xx3.Y drv:168.0}
route EN 1 1 {edge xenn.A xenb.A xccgate.A}
route a1 1 1 {xa1.Y xx1.A xg1l.A xx3.A xk1.A xk3.A}
route x4 1 1 {xx4.Y drv:230.0}
route CMP 1 2 {edge xrund.A}
route F3 1 2 "xp1low.B drv:[col xp3 1]"
route REG 1 3 {edge xreg.Yd}
route ENB 1 3 {xenb.Y drv:228.5}
route x1 1 4 {drv:44.0 xx1.Y}
route a2 1 4 {xa2.Y xx2.A xx4.A xk2.A}
route G1L 1 5 "drv:[expr {$pitch + 18.6}] xg1l.Y"
route K3 1 5 "xk3.Y drv:[expr {3 * $pitch + 32.0}]"
route F1 1 6 "drv:[col xp1 1] xp1low.A"
route K2 1 6 "xk2.Y drv:[expr {2 * $pitch + 32.0}]"
route F2 1 7 "drv:[col xp2 1] xp2low.A"
route x2 1 8 {drv:106.0 xx2.Y}
route g_n 1 9 {xgn.Y xa2n.A}
route cnt_rb 1 10 {xcntrst.Yd xcntr.A}
route run_d 1 10 {xrund.Yd ft:xft xreg.A}
route F4 1 10 "xp2low.B drv:[col xp4 1]"
# every track is taken between x = 105 and 124, so K1 runs under the cells' VSS rail
route K1 1 11 "drv:[expr {$pitch + 32.0}] xk1.Y"

# channel 2: flip-flops, delays and the rest
route b0_n 2 0 {ff:xb0.D ff:xb0.QN ff:xb1.C}
route b2_n 2 0 {ff:xb2.D ff:xb2.QN ff:xb3.C}
route VDD 2 0 {vdd:99.3 ff:xrdy.D}
route en_n 2 0 {ff:xrdy.R ff:xrun.R xenn.Y xenbuf.A xcntrst.A}
route a1_d 2 0 {hi:d1 xx3.B xk3.B}
route b1_n 2 1 {ff:xb1.D ff:xb1.QN ff:xb2.C}
route b3_n 2 1 {ff:xb3.D ff:xb3.QN ff:xrdy.C}
route en_int 2 1 {ff:xrdy.RB ff:xrun.RB xenbuf.Y}
route p1_ld 2 1 {hi:p1 xa2n.B}
route b0 2 2 {ff:xb0.Q ff:xb1.CN}
route b1 2 2 {ff:xb1.Q ff:xb2.CN}
route b2 2 2 {ff:xb2.Q ff:xb3.CN}
route b3 2 2 {ff:xb3.Q ff:xrdy.CN}
route run_d 2 2 {ft:xft ff:xrun.D}
route p2_low 2 2 {xp2low.Yu xp2buf.A}
route a2_n 2 2 {xa2n.Yu xa2.A xd2drv.A}
route ck_i 2 3 {ff:xb0.C ff:xrun.CN xckp.Y xckd.A}
route a1_n 2 3 {xa1n.Yu xa1.A xd1drv.A}
route a2_d 2 3 {hi:d2 xx4.B}
route ck_n 2 4 {ff:xb0.CN xckn.Y xckp.A xgate.A}
route ready_n 2 4 {ff:xrdy.QN xrund.B xreg.B}
route p1_lb 2 4 {xp1buf.X lo:p1}
route cnt_r 2 5 {ff:xb0.R ff:xb1.R ff:xb2.R ff:xb3.R xcntr.Y}
route p1_low 2 5 {xp1low.Yu xp1buf.A}
route p2_lb 2 5 {xp2buf.X lo:p2}
route cnt_rb 2 6 {ff:xb0.RB ff:xb1.RB ff:xb2.RB ff:xb3.RB xcntr.A}
route p2_ld 2 6 {hi:p2 xa1n.B}
route ck_d 2 7 {xckd.Y ff:xrun.C}
route a1_dr 2 7 {xd1drv.Y lo:d1}
route run_n 2 8 {ff:xrun.QN xgate.B}
route ready 2 9 {ff:xrdy.Q xcntrst.B xa1n.C xa2n.C}
route a2_dr 2 9 {xd2drv.Y lo:d2}

# ccg straight down to the charge-control gates' line
set x [expr {[lindex $inst(xccgate) 1] + 0.97}]
via $x [expr {$row1_y + 1.685}] 1 2 0.2 0.3
vwire m2 $x [expr {$row1_y + 1.685}] 195.9 0.2
via $x 196.0 2 3 0.2 0.3

# supplies: the cells' rails and the second row's rails, strapped to the core's rails at the left
hwire m1 $row1_y 9.5 $row1_end 0.44
hwire m1 [expr {$row1_y + 3.78}] 9.5 $row1_end 0.44
hwire m3 $row2_y 9.5 196.0 0.6
hwire m3 [expr {$row2_y + $dffr(vdd)}] 9.5 196.0 0.6
vwire m2 10.0 $vdd_rail [expr {$row2_y + $dffr(vdd)}] 0.6
via 10.0 [expr {$row1_y + 3.78}] 1 2
via 10.0 [expr {$row2_y + $dffr(vdd)}] 2 3
vwire m4 11.5 $vss_rail $row2_y 0.6
via 11.5 $vss_rail 2 4
via 11.5 $row1_y 1 4
via 11.5 $row2_y 3 4
foreach port {CK EN CMP REG} k {0 1 2 3} { pin $port m3 0.3 [expr {199.6 + 0.55 * $k}] }

# ports and probes
pin VOUT m3 247.0 [expr {$cy + 0.45}]
pin VDD m2 120.0 $vdd_rail
pin VSS m2 120.0 $vss_rail
foreach net {N1 N2 N3 N4} x {10.0 90.0 160.0 195.0} t $track { pin $net m5 $x $t }
for {set s 0} {$s < 4} {incr s} {
    set x [expr {$s * $pitch}]
    pin xpump_g$s m3 [expr {$x + 8.6}] [expr {$cy + 2.5}]
}

# write
select top cell
file mkdir build/layout
gds write build/layout/nicop_core.gds
quit -noprompt
