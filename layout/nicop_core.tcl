# nicop_core on the kit's device generators, in microns
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/nicop_core.tcl

crashbackups stop
drc off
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
vwire m2 50.5 [gateout xcn1 1] 142.7
via 50.5 142.7 1 2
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
            if {$np eq $nq} {
                vwire m4 $x $yn $yp
                dffr_join $np $x $yp
            } else {
                dffr_join $np $x $yp
                dffr_join $nq $x $yn
            }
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
        if {$pg eq $ng} {
            vwire m4 $xp $gn $gp
            dffr_join $pg $xp $gp
        } else {
            dffr_join $pg $xp $gp
            dffr_join $ng $xn $gn
        }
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
