load mainpump -silent

# HELPERS
proc at {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

# Cut area of w x h centred on x y, with a pad on both metals it joins
proc via {cut x y {w 0.6} {h 0.6}} {
    set metals [dict create mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}]
    set margin [dict create mcon 0.08 via1 0.06 via2 0.1 via3 0.1]
    set m [dict get $margin $cut]
    foreach layer [dict get $metals $cut] {
        rect $layer [expr {$x - $w/2 - $m}] [expr {$y - $h/2 - $m}] [expr {$x + $w/2 + $m}] [expr {$y + $h/2 + $m}]
    }
    rect $cut [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc stack {x y from to {size 0.6}} {
    foreach cut [lrange {via1 via2 via3} [expr {$from - 1}] [expr {$to - 2}]] {
        via $cut $x $y $size $size
    }
}

# Generated device with its bounding box centred on x y (box values are in
# 5 nm internal units)
proc place {device name x y params} {
    set p [sky130::${device}_defaults]
    foreach {key value} $params { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$p
    select cell $name
    set bbox [box values]
    set half_w [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.0025}]
    set half_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.0025}]
    move to [at [expr {$x - $half_w}]] [at [expr {$y - $half_h}]]
    select clear
}

# Each PMOS has its gate contacts at one end only, so that its source and
# drain legs can leave from the other. The guard ring gets mcon and met1 on its
# right side only; the other sides stay on li and the legs cross them on met1.
proc pfet {name x y w nf gate {options {}}} {
    if {$gate eq "top"} { set ends {topc 1 botc 0} } else { set ends {topc 0 botc 1} }
    place sky130_fd_pr__pfet_g5v0d10v5 $name $x $y [list w $w l 0.5 nf $nf viagr 100 {*}$ends {*}$options]
}

# NMOS of 1/0.5 with its gate contact at the bottom and its p-tap guard
proc nfet {name x y} {
    place sky130_fd_pr__nfet_g5v0d10v5 $name $x $y {w 1 l 0.5 nf 1 topc 0 botc 1 viagr 100}
}

proc mim {name x y w l {ny 1}} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $w l $l nx 1 ny $ny dummy 0]
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc port_index {name} { return [expr {[lsearch $::ports $name] + 1}] }

# x of a point in the current stage, from the transfer device's centre
proc stage {offset} { return [expr {$::stage_base + $offset}] }

# Ring of the given inset and width. With a start height, the bottom side is
# left out and the two sides begin at that height.
proc ring {layer inset width {start ""}} {
    set inner [expr {$inset + $width}]
    set right [expr {$::block_w - $inset}]
    set top [expr {$::block_h - $inset}]
    if {$start eq ""} {
        set start $inset
        rect $layer $inset $inset $right $inner
    }
    rect $layer $inset [expr {$::block_h - $inner}] $right $top
    rect $layer $inset $start $inner $top
    rect $layer [expr {$::block_w - $inner}] $start $right $top
}

# FLOORPLAN
# Stage k sits under the gap between kick columns k-1 and k, so both of its
# chain nodes come down onto the transfer device from directly above.
set block_w 180.0
set block_h 267.0
set pitch 34.0
set stage_x {20.0 54.0 88.0 122.0 156.0}
set column_y 155.0
set column_bottom 45.0
set device_y 30.0
set strap_y1 39.0
set strap_y2 43.0
set stack_y 41.0
set gate_route_y 20.0
set tap_y [list [expr {$device_y - 7.9}] [expr {$device_y + 7.9}]]
set ports {VDD VSS K1 K2 K3 K4 G1 G2 G3 G4 G5 N1 N2 N3 N4 VLCD WAN WBN OFF}

# BOTTOM-PLATE BUSES
# Met2 buses run under the small capacitors. Each plate drops a via2 onto its
# own bus from a met3 tab beside the capm, because via2 may not sit under capm.
set bus_y [dict create VSS 3.6 VDD 5.6 WAN 7.6 WBN 9.6 OFF 11.6]
dict for {net y} $bus_y {
    rect m2 0 [expr {$y - 0.6}] $block_w [expr {$y + 0.6}]
    if {$net ne "VDD"} { pin $net m2 0 [expr {$y - 0.6}] 1.0 [expr {$y + 0.6}] [port_index $net] }
}

# SUBSTRATE TIE
# The bottom side stays on li so that the gate lines leave on met1.
ring psd 0.4 0.6
ring psc 0.615 0.17
ring li 0.535 0.33
ring mcon 0.615 0.17 1.2
ring m1 0.535 0.33 1.12
foreach x [list 0.7 [expr {$block_w - 0.7}]] { via via1 $x [dict get $bus_y VSS] 0.26 0.8 }

# ROW TAPS
# P-tap strips below and above the device row collect the current that the
# wells' vertical PNPs inject into the substrate when a p+ junction forward
# biases. The lower strip is cut on met1 at the gate lines, so each piece
# between stages drops to the VSS bus.
proc tap_strip {y x1 x2} {
    rect psd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psc [expr {$x1 + 0.215}] [expr {$y - 0.085}] [expr {$x2 - 0.215}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.135}] [expr {$y - 0.165}] [expr {$x2 - 0.135}] [expr {$y + 0.165}]
}

proc tap_metal {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect mcon [expr {max($x1, 1.2) + 0.1}] [expr {$y - 0.085}] \
        [expr {min($x2, $::block_w - 1.2) - 0.1}] [expr {$y + 0.085}]
}

lassign $tap_y tap_low tap_high
foreach ty $tap_y { tap_strip $ty 0.4 [expr {$block_w - 0.4}] }
tap_metal $tap_high 0.535 [expr {$block_w - 0.535}]
set cuts [list 0.535]
foreach x $stage_x { lappend cuts [expr {$x - 1.5}] [expr {$x + 1.5}] }
lappend cuts [expr {$block_w - 0.535}]
foreach {x1 x2} $cuts { tap_metal $tap_low $x1 $x2 }
foreach x [lrange $stage_x 0 end-1] {
    set drop_x [expr {$x + $pitch / 2}]
    set vss_y [dict get $bus_y VSS]
    rect m1 [expr {$drop_x - 0.2}] [expr {$vss_y - 0.46}] [expr {$drop_x + 0.2}] $tap_low
    via via1 $drop_x $vss_y 0.26 0.8
}

# KICK CAPACITORS
# The generator joins the top plates with thin met4 strips only and leaves the
# met3 plates apart. A met3 fill joins the plates into the kick line, which
# leaves at the top edge, and a 6 um met4 spine joins the top plates.
for {set k 1} {$k <= 4} {incr k} {
    set x [expr {[lindex $stage_x [expr {$k - 1}]] + $pitch / 2}]
    mim CK$k $x $column_y 30 30 7
    rect m3 [expr {$x - 15.93}] $column_bottom [expr {$x + 15.93}] $block_h
    rect m4 [expr {$x - 3.73}] $strap_y1 [expr {$x + 2.27}] $block_h
    pin K$k m3 [expr {$x - 10}] [expr {$block_h - 1}] [expr {$x + 10}] $block_h [port_index K$k]
    pin N$k m4 [expr {$x - 3.73}] [expr {$block_h - 1}] [expr {$x + 2.27}] $block_h [port_index N$k]
}

# CHAIN STRAPS
set straps [list 0 [expr {[lindex $stage_x 0] - 1}]]
for {set k 1} {$k <= 4} {incr k} {
    lappend straps [expr {[lindex $stage_x [expr {$k - 1}]] + 1}] [expr {[lindex $stage_x $k] - 1}]
}
lappend straps [expr {[lindex $stage_x 4] + 1}] $block_w
foreach {x1 x2} $straps { rect m4 $x1 $strap_y1 $x2 $strap_y2 }
pin VDD m4 0 $strap_y1 1.0 $strap_y2 [port_index VDD]
pin VLCD m4 [expr {$block_w - 1.0}] $strap_y1 $block_w $strap_y2 [port_index VLCD]

# VDD strap down to the VDD bus at the left edge
rect m4 1.3 5.0 2.3 $strap_y1
stack 1.8 [dict get $bus_y VDD] 2 4

# STAGES
set transfer {M1 M2 M3 M4 MR}
set cw_bus {VSS VSS VDD VDD VDD}
set ch_bus {WAN WBN WAN WBN WBN}
set y $device_y

for {set k 1} {$k <= 5} {incr k} {
    set i [expr {$k - 1}]
    set stage_base [lindex $stage_x $i]

    # transfer device, 40/0.5 in four fingers
    pfet [lindex $transfer $i] [stage 0] $y 10 4 bottom
    foreach s {-1.58 0 1.58} {
        rect m1 [stage [expr {$s - 0.16}]] [expr {$y + 0.65}] [stage [expr {$s + 0.16}]] [expr {$y + 4.75}]
        rect via1 [stage [expr {$s - 0.13}]] [expr {$y + 0.7}] [stage [expr {$s + 0.13}]] [expr {$y + 4.7}]
    }
    foreach d {-0.79 0.79} {
        rect m1 [stage [expr {$d - 0.16}]] [expr {$y - 4.55}] [stage [expr {$d + 0.16}]] [expr {$y - 0.45}]
        rect via1 [stage [expr {$d - 0.13}]] [expr {$y - 4.5}] [stage [expr {$d + 0.13}]] [expr {$y - 0.5}]
    }

    # source strap to the upstream node, drain strap to the downstream node
    rect m2 [stage -5.8] [expr {$y + 0.6}] [stage 1.9] [expr {$y + 4.8}]
    rect m2 [stage -5.8] [expr {$y + 0.6}] [stage -4.2] $stack_y
    stack [stage -5.0] $stack_y 2 4 1.2
    rect m2 [stage -1.1] [expr {$y - 4.6}] [stage 4.7] [expr {$y - 0.4}]
    rect m2 [stage 3.1] [expr {$y - 4.6}] [stage 4.7] $stack_y
    stack [stage 3.9] $stack_y 2 4 1.2

    # gate bar and gate line to the bottom edge
    rect m1 [stage -1.415] [expr {$y - 5.255}] [stage 1.415] [expr {$y - 5.025}]
    rect m1 [stage -1.0] 0 [stage 1.0] [expr {$y - 5.025}]
    pin G$k m1 [stage -1.0] 0 [stage 1.0] 1.0 [port_index G$k]

    # well switches, each in its own well
    set mh [stage 6.8]
    set mrh [stage 12.1]
    pfet MH$k $mh $y 4 1 bottom
    pfet MRH$k $mrh $y 1 1 top

    # MH: gate down, drain, source and guard up
    rect m1 [expr {$mh - 0.23}] [expr {$y - 2.45}] [expr {$mh + 0.23}] [expr {$y - 2.025}]
    rect via1 [expr {$mh - 0.13}] [expr {$y - 2.42}] [expr {$mh + 0.13}] [expr {$y - 2.16}]
    rect m2 [expr {$mh - 0.16}] [expr {$y - 3.4}] [expr {$mh + 0.16}] [expr {$y - 2.1}]
    foreach s {-0.395 0.395} {
        set sx [expr {$mh + $s}]
        rect m1 [expr {$sx - 0.16}] [expr {$y + 1.8}] [expr {$sx + 0.16}] [expr {$y + 2.18}]
        rect via1 [expr {$sx - 0.13}] [expr {$y + 1.85}] [expr {$sx + 0.13}] [expr {$y + 2.11}]
    }
    set gx [expr {$mh + 1.065}]
    rect m1 [expr {$gx - 0.16}] [expr {$y + 2.45}] [expr {$gx + 0.16}] [expr {$y + 2.81}]
    rect via1 [expr {$gx - 0.13}] [expr {$y + 2.5}] [expr {$gx + 0.13}] [expr {$y + 2.76}]
    rect m2 [expr {$gx - 0.16}] [expr {$y + 2.5}] [expr {$gx + 0.16}] [expr {$y + 7.2}]
    rect m2 [expr {$mh + 0.235}] [expr {$y + 1.85}] [expr {$mh + 0.555}] [expr {$y + 7.2}]

    # MRH: gate up, drain, source and guard down
    rect m1 [expr {$mrh - 0.23}] [expr {$y + 0.525}] [expr {$mrh + 0.23}] [expr {$y + 0.85}]
    rect via1 [expr {$mrh - 0.13}] [expr {$y + 0.56}] [expr {$mrh + 0.13}] [expr {$y + 0.82}]
    foreach s {-0.395 0.395} {
        set sx [expr {$mrh + $s}]
        rect m1 [expr {$sx - 0.16}] [expr {$y - 0.68}] [expr {$sx + 0.16}] [expr {$y - 0.35}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - 0.65}] [expr {$sx + 0.13}] [expr {$y - 0.39}]
    }
    set gx [expr {$mrh + 1.065}]
    rect m1 [expr {$gx - 0.16}] [expr {$y - 1.31}] [expr {$gx + 0.16}] [expr {$y - 0.97}]
    rect via1 [expr {$gx - 0.13}] [expr {$y - 1.28}] [expr {$gx + 0.13}] [expr {$y - 1.02}]
    rect m2 [expr {$gx - 0.16}] [expr {$y - 6.6}] [expr {$gx + 0.16}] [expr {$y - 1.02}]
    rect m2 [expr {$mrh + 0.235}] [expr {$y - 6.6}] [expr {$mrh + 0.555}] [expr {$y - 0.39}]
    rect m2 [expr {$mrh - 0.555}] [expr {$y - 3.4}] [expr {$mrh - 0.235}] [expr {$y - 0.39}]
    rect m2 [expr {$mrh - 0.16}] [expr {$y + 0.56}] [expr {$mrh + 0.16}] [expr {$y + 5.6}]

    # transfer device guard up to the well rail
    rect m1 [stage 2.09] [expr {$y + 5.45}] [stage 2.41] [expr {$y + 5.81}]
    rect via1 [stage 2.12] [expr {$y + 5.5}] [stage 2.38] [expr {$y + 5.76}]
    rect m2 [stage 2.09] [expr {$y + 5.5}] [stage 2.41] [expr {$y + 7.2}]

    # met3 rails for H and W below and above the devices, MRH gate above
    rect m3 [stage 3.5] [expr {$y - 3.9}] [stage 12.0] [expr {$y - 2.9}]
    rect m3 [stage 12.15] [expr {$y - 7.1}] [stage 15.0] [expr {$y - 6.1}]
    rect m3 [stage 9.0] [expr {$y + 5.1}] [stage 12.5] [expr {$y + 6.1}]
    rect m3 [stage 1.9] [expr {$y + 6.7}] [stage 15.0] [expr {$y + 7.7}]
    pin H$k m3 [stage 6.0] [expr {$y - 3.9}] [stage 7.0] [expr {$y - 2.9}]
    pin W$k m3 [stage 10.0] [expr {$y + 6.7}] [stage 11.0] [expr {$y + 7.7}]
    foreach {vx vy} [list $mh -3.4 [expr {$mrh - 0.395}] -3.4 \
            [expr {$mrh + 0.395}] -6.6 [expr {$mrh + 1.065}] -6.6 \
            $mrh 5.6 [stage 2.25] 7.2 [expr {$mh + 0.395}] 7.2 [expr {$mh + 1.065}] 7.2] {
        via via2 $vx [expr {$y + $vy}] 0.28 0.28
    }

    # well capacitors: CH and CW side by side
    mim CH$k [stage -8.9] 7.7 10 10
    mim CW$k [stage 7.66] 10.2 15 15
    rect m3 [stage -16.03] 2.5 [stage -14.83] 12.9
    rect m3 [stage -1.97] 2.5 [stage -0.77] 17.9
    via via2 [stage -15.43] [dict get $bus_y [lindex $ch_bus $i]]
    via via2 [stage -1.37] [dict get $bus_y [lindex $cw_bus $i]]

    # top plates up to the rails on met4
    rect m4 [stage -14.3] 12.0 [stage -13.3] 24.0
    rect m4 [stage -14.3] 23.0 [stage 4.5] 24.0
    rect m4 [stage 3.5] 23.0 [stage 4.5] [expr {$y - 2.9}]
    rect m4 [stage 14.0] 17.0 [stage 15.0] [expr {$y + 7.7}]
    foreach {vx vy} {4.0 -3.4 14.5 -6.6 14.5 7.2} {
        via via3 [stage $vx] [expr {$y + $vy}]
    }

    # MRH gate to the next stage's gate line (its own in the last stage)
    set gate_y $gate_route_y
    if {$k < 5} {
        set line_x [lindex $stage_x $k]
    } else {
        set line_x [stage 0]
    }
    rect m4 [stage 9.0] [expr {$gate_y - 0.4}] [stage 10.0] [expr {$y + 6.1}]
    via via3 [stage 9.5] [expr {$y + 5.6}]
    via via3 [stage 9.5] $gate_y
    rect m3 [expr {min($line_x, [stage 9.5]) - 0.4}] [expr {$gate_y - 0.4}] \
        [expr {max($line_x, [stage 9.5]) + 0.4}] [expr {$gate_y + 0.4}]
    stack $line_x $gate_y 1 3

    # hold switch drain to the peak node
    set dx [expr {$mh - 0.395}]
    if {$k < 5} {
        rect m2 [expr {$dx - 0.16}] [expr {$y + 1.85}] [expr {$dx + 0.16}] $stack_y
        stack $dx $stack_y 2 4
    } else {
        # MH5 holds W5 at the peak of N4, which is MR's source on the far side
        # of the device, so its drain crosses over on met3.
        rect m2 [expr {$dx - 0.16}] [expr {$y + 1.85}] [expr {$dx + 0.16}] 38.5
        via via2 $dx 38.5
        via via2 [stage -5.0] 38.5
        rect m3 [stage -5.5] 38.2 [expr {$dx + 0.3}] 38.8
    }
}

# EN-LOW TIES
# The W1 devices sit left of M1 between the tap strips, in two rows whose gates face a met1
# TW1 run between them. MNT1 sits under the lower strip, next to the OFF riser.
pfet MP1 4.2 34.5 1 1 bottom
pfet MT1 12.0 34.5 1 1 bottom {l 2 viagr 0 viagl 100}
pfet MTH1 4.2 26.0 2 1 top
pfet MRT1 9.79 25.5 1 1 bottom
nfet MNT1 12.0 19.0

# TW1
rect m1 3.97 30.3 12.6 30.6
rect m1 3.97 27.1 4.43 33.9
rect m1 11.8 30.3 12.4 33.9
rect m1 9.28 26.0 9.51 30.6
via via1 12.395 19.45 0.26 0.26
rect m2 12.235 19.26 12.555 30.64
via via1 12.395 30.45 0.26 0.26

# W1 guards and sources to the rail
# MT1 has its guard contact on the left, beside its W1 leg, because VDD leaves on the right.
rect m1 4.48 24.82 5.38 25.1
rect m1 10.07 25.9 10.97 26.18
rect m1 10.07 34.9 10.97 35.18
foreach {x y} {5.265 27.6 5.265 35.6 10.855 26.6 10.855 35.0} { via via1 $x $y 0.26 0.26 }
rect m2 5.105 27.41 5.425 37.44
rect m2 10.695 26.41 11.015 37.44
foreach x {5.265 10.855} { via via2 $x 37.2 0.28 0.28 }
rect m3 5.0 36.7 22.0 37.7

# MTH1 drain down to the CH1 plate riser
rect m1 3.69 23.5 3.92 25.0
stack 3.805 23.5 1 4
rect m4 3.4 23.0 5.8 24.0

# MP1 source over to the N1 strap, drain up to the upper tap strip
via via1 3.805 35.0 0.26 0.26
rect m2 3.645 34.81 3.965 39.74
via via2 3.805 39.5 0.28 0.28
rect m3 3.565 39.1 22.2 39.9
via via3 21.8 39.5
rect m1 4.48 35.0 4.71 37.8

# MT1 source onto M1's source strap
via via1 13.145 35.0 0.26 0.26
rect m2 12.955 34.81 14.3 35.19

# OFF from its bus to both gates
rect m1 9.56 24.52 10.02 24.975
via via1 9.79 24.71 0.26 0.26
rect m1 11.77 18.04 12.23 18.495
via via1 12.0 18.23 0.26 0.26
rect m2 9.63 11.0 9.95 24.9
rect m2 9.63 18.04 12.19 18.42

# MNT1 source and guard to the lower strip
rect m1 11.49 19.5 11.72 22.0
rect m1 12.95 20.0 13.18 22.0

# WELL FLOORS
# Each MFk sits right of its CWk, under the lower tap strip. The met3 of its source via
# stack must stand 1.34 um clear of the CWk plate (capm.11), so a met4 tab reaches over to it
# from the plate riser.
for {set k 2} {$k <= 5} {incr k} {
    set stage_base [lindex $stage_x [expr {$k - 1}]]
    set x [stage 19.2]
    nfet MF$k $x 18.3

    # gate and drain on a VDD riser
    via via1 $x [dict get $bus_y VDD] 0.26 0.8
    rect m1 [expr {$x - 0.23}] 5.2 [expr {$x + 0.23}] 17.795
    rect m1 [expr {$x - 0.23}] 17.565 [expr {$x + 0.51}] 17.795
    rect m1 [expr {$x + 0.28}] 17.565 [expr {$x + 0.51}] 18.0

    # source to the CW plate riser
    via via1 [expr {$x - 0.395}] 18.7 0.26 0.26
    rect m2 [stage 15.8] 18.51 [expr {$x - 0.205}] 18.89
    stack [stage 16.2] 18.7 2 4
    rect m4 [stage 14.0] 18.3 [stage 16.6] 19.1

    # guard to the lower strip
    rect m1 [expr {$x + 0.95}] 19.5 [expr {$x + 1.18}] 22.0
}

# OUTPUT
select top cell
drc catchup
drc count total
gds write ../mainpump.gds
quit -noprompt
