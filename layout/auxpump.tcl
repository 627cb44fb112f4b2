load auxpump -silent

# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A via of width w and height h centred on x y, with both metals grown 0.1 um around it.
proc via {type x y {w 0.3} {h 0.3}} {
    set metals [dict create mcon {locali metal1} via1 {metal1 metal2} \
        via2 {metal2 metal3} via3 {metal3 metal4}]
    set x0 [expr {$x - $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set y1 [expr {$y + $h / 2.0}]
    foreach metal [dict get $metals $type] {
        rect $metal [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    }
    rect $type $x0 $y0 $x1 $y1
}

proc m1_to_m3 {x y} {
    via via1 $x $y
    via via2 $x $y
}

# Draw a device with the kit's generator and centre it on x y.
proc device {kind name x y args} {
    set parameters [sky130::${kind}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$parameters
    select cell $name
    set bbox [box values]
    set dx [expr {$x - [magic::i2u [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]]}]
    set dy [expr {$y - [magic::i2u [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]]}]
    move e [um $dx]
    move n [um $dy]
    select clear
}

proc net_label {name layer x0 y0 x1 y1 {port 0}} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# via1 on every other source/drain strip
proc strip_vias {x0 pitch count parity y0 y1} {
    for {set i $parity} {$i < $count} {incr i 2} {
        set x [expr {$x0 + $i * $pitch}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    }
}

# FLOORPLAN
set pitch 25.0
set reach [expr {$pitch / 2.0}]
set top 54.0
set y_mim 17.2
set y_clamp 34.5
set y_well 44.0
set y_rail 48.5
set y_pullup 51.5
set x_nand 5.5
set x_mipe 9.9
set y_mine 25.0
set y_nmos 34.0
set y_pmos 43.8
set x_kb 9.0
set x_kbn 1.7
set right [expr {24.0 + 4 * $pitch + $reach + 0.5}]

proc column {k} {
    return [expr {24.0 + ($k - 1) * $::pitch}]
}

# DRIVE LINES
rect metal3 0 0 [expr {$right - 1.0}] 2.0
rect metal3 0 2.8 [expr {$right - 1.0}] 4.8

# STAGES
set downstream {N1 N2 N3 N4 VLCD}
for {set k 1} {$k <= 5} {incr k} {
    set x [column $k]

    # Gate coupling capacitor
    if {$k % 2} {
        set cap CB$k
    } else {
        set cap CA$k
    }
    device sky130_fd_pr__cap_mim_m3_1 X$cap $x $y_mim w 22 l 22
    if {$k % 2} {
        rect metal3 [expr {$x - 11.93}] 4.8 [expr {$x + 11.93}] 6.0
    } else {
        # KBN lies between the plate and KAN, so the bottom plate reaches KAN on metal4
        # from the generator's plate contact at the right edge.
        rect metal4 [expr {$x + 10.8}] 0.3 [expr {$x + 11.91}] 6.2
        via via3 [expr {$x + 11.35}] 1.0 0.7 1.0
    }
    # The gate node stays on metal4 from the top plate to its port, which keeps it well
    # above the chain node's bus and the well pair's straps that it crosses.
    rect metal4 [expr {$x - 0.6}] 27.4 [expr {$x + 0.6}] $top

    # Gate clamp
    # The gate node takes the eight inner strips and the chain node the nine outer ones,
    # which keeps junction capacitance off the gate node.
    # Metal1 covers only the top fifth of the gate node's strips and the bottom fifth of the
    # chain node's, each under its own bus. Full-length metal1 strips side by side put 12 fF
    # between Gk and its chain node, against 3 fF for the local interconnect alone.
    set y $y_clamp
    device sky130_fd_pr__pfet_g5v0d10v5 XMS$k $x $y w 5 l 0.5 nf 16 viadrn +20 viasrc -20
    set x0 [expr {$x - 8 * 0.79}]
    rect metal2 [expr {$x - 6.45}] [expr {$y - 2.2}] [expr {$x + $reach + 0.5}] [expr {$y - 1.6}]
    strip_vias $x0 0.79 17 0 [expr {$y - 2.2}] [expr {$y - 1.6}]
    rect metal2 [expr {$x - 5.66}] [expr {$y + 1.6}] [expr {$x + 5.66}] [expr {$y + 2.2}]
    strip_vias $x0 0.79 17 1 [expr {$y + 1.6}] [expr {$y + 2.2}]
    via via2 [expr {$x + $reach}] [expr {$y - 1.9}] 0.6 0.3
    via via2 $x [expr {$y + 1.9}] 0.6 0.3
    via via3 $x [expr {$y + 1.9}] 0.6 0.6
    if {$k == 1} {
        set x_gate $x_kb
    } else {
        set x_gate [expr {$x - $reach}]
    }
    rect metal1 [expr {$x_gate - 0.25}] [expr {$y + 2.705}] [expr {$x + 6.155}] [expr {$y + 2.935}]
    m1_to_m3 $x_gate [expr {$y + 2.82}]
    rect mcon [expr {$x - 6.4}] [expr {$y + 3.425}] [expr {$x + 6.4}] [expr {$y + 3.595}]
    rect metal1 [expr {$x - 6.5}] [expr {$y + 3.365}] [expr {$x + 6.5}] [expr {$y + 3.655}]

    # Clamp well pair
    set y $y_well
    set xa [expr {$x - 3.725}]
    set xb [expr {$x + 3.725}]
    device sky130_fd_pr__pfet_g5v0d10v5 XMXA$k $xa $y w 4 l 0.5 nf 4
    device sky130_fd_pr__pfet_g5v0d10v5 XMXB$k $xb $y w 4 l 0.5 nf 4
    rect metal2 [expr {$x - $reach - 0.5}] [expr {$y + 0.3}] [expr {$xa + 1.71}] [expr {$y + 1.7}]
    strip_vias [expr {$xa - 1.58}] 0.79 5 0 [expr {$y + 0.3}] [expr {$y + 1.7}]
    rect metal2 [expr {$xb - 1.71}] [expr {$y + 0.3}] [expr {$x + $reach + 0.5}] [expr {$y + 1.7}]
    strip_vias [expr {$xb - 1.58}] 0.79 5 0 [expr {$y + 0.3}] [expr {$y + 1.7}]
    via via2 [expr {$x - $reach}] [expr {$y + 1.0}] 0.6 1.0
    via via2 [expr {$x + $reach}] [expr {$y + 1.0}] 0.6 1.0
    rect metal2 [expr {$xa - 2.45}] [expr {$y - 1.7}] [expr {$xb + 2.45}] [expr {$y - 0.3}]
    strip_vias [expr {$xa - 1.58}] 0.79 5 1 [expr {$y - 1.7}] [expr {$y - 0.3}]
    strip_vias [expr {$xb - 1.58}] 0.79 5 1 [expr {$y - 1.7}] [expr {$y - 0.3}]
    foreach side [list [expr {$xa - 2.25}] [expr {$xb + 2.25}]] {
        rect mcon [expr {$side - 0.085}] [expr {$y - 2.2}] [expr {$side + 0.085}] [expr {$y + 2.2}]
        rect metal1 [expr {$side - 0.115}] [expr {$y - 2.3}] [expr {$side + 0.115}] [expr {$y + 2.3}]
        via via1 $side [expr {$y - 1.0}] 0.26 1.2
    }
    rect metal1 [expr {$xa - 1.415}] [expr {$y + 2.205}] [expr {$x + 0.25}] [expr {$y + 2.435}]
    via via1 $x [expr {$y + 2.32}]
    rect metal2 [expr {$x - 0.25}] [expr {$y + 2.1}] [expr {$x + $reach + 0.5}] [expr {$y + 2.55}]
    via via2 [expr {$x + $reach}] [expr {$y + 2.32}] 0.6 0.3
    rect metal1 [expr {$x - 0.25}] [expr {$y - 2.435}] [expr {$xb + 1.415}] [expr {$y - 2.205}]
    via via1 $x [expr {$y - 2.32}]
    rect metal2 [expr {$x - $reach - 0.5}] [expr {$y - 2.55}] [expr {$x + 0.25}] [expr {$y - 2.1}]
    via via2 [expr {$x - $reach}] [expr {$y - 2.32}] 0.6 0.3

    # Clamp well tie
    rect metal1 [expr {$xa - 2.365}] [expr {$y_clamp + 3.4}] [expr {$xa - 2.135}] [expr {$y - 2.2}]
    net_label X$k metal1 [expr {$xa - 2.365}] 39.0 [expr {$xa - 2.135}] 39.4

    # Clamp well floor
    if {$k > 1} {
        set x_floor [expr {$x - 8.7}]
        set y_floor 43.0
        device sky130_fd_pr__nfet_g5v0d10v5 XMFX$k $x_floor $y_floor w 1 l 0.5 nf 1
        rect metal1 [expr {$x_floor + 0.28}] [expr {$y_floor - 0.1}] [expr {$xa - 2.135}] [expr {$y_floor + 0.1}]
        rect metal1 [expr {$x_floor - 1.75}] [expr {$y_floor - 0.1}] [expr {$x_floor - 0.28}] [expr {$y_floor + 0.1}]
        rect metal1 [expr {$x_floor - 0.23}] [expr {$y_floor + 0.66}] [expr {$x_floor + 0.23}] [expr {$y_floor + 1.4}]
        rect metal1 [expr {$x_floor - 1.75}] [expr {$y_floor + 1.17}] [expr {$x_floor + 0.23}] [expr {$y_floor + 1.4}]
        rect metal1 [expr {$x_floor - 1.75}] [expr {$y_floor - 0.1}] [expr {$x_floor - 1.5}] [expr {$y_rail + 0.4}]
        via via1 [expr {$x_floor - 1.625}] $y_rail 0.26 0.6
        # The ring reaches the side tap on local interconnect, under the gate wire.
        set x_tap [expr {$x - $reach}]
        rect locali [expr {$x_tap - 0.085}] [expr {$y_clamp + 3.9}] [expr {$x_tap + 0.085}] [expr {$y_floor - 1.38}]
        rect locali [expr {$x_tap - 0.085}] [expr {$y_floor - 1.55}] [expr {$x_floor - 0.98}] [expr {$y_floor - 1.38}]
    }

    # Chain node trunk
    set x_trunk [expr {$x + $reach}]
    rect metal3 [expr {$x_trunk - 0.5}] [expr {$y_clamp - 2.2}] [expr {$x_trunk + 0.5}] $top
}

# SUBSTRATE TIE
# A p-tap row between the capacitors and the clamps keeps substrate returns short
# for the clamp wells, which are kicked by the gate nodes every cycle.
set y_tap 29.0
rect psubdiff 3.38 [expr {$y_tap - 0.205}] [expr {$right - 1.12}] [expr {$y_tap + 0.205}]
rect psubdiffcont 3.5 [expr {$y_tap - 0.085}] [expr {$right - 1.24}] [expr {$y_tap + 0.085}]
rect locali 3.42 [expr {$y_tap - 0.085}] [expr {$right - 1.16}] [expr {$y_tap + 0.085}]
rect mcon 3.5 [expr {$y_tap - 0.085}] [expr {$right - 1.24}] [expr {$y_tap + 0.085}]
rect metal1 3.44 [expr {$y_tap - 0.2}] [expr {$right - 1.18}] [expr {$y_tap + 0.2}]

# Clamp side taps
# Strips rise from the row beside every clamp well. Metal1 stops below the gate
# wires at y_clamp + 2.82, and the strips go on above on local interconnect only.
set tap_top [expr {$y_clamp + 4.0}]
set tap_m1_top [expr {$y_clamp + 2.3}]
set x_taps [list [expr {[column 1] - $reach + 0.5}]]
for {set k 1} {$k <= 4} {incr k} { lappend x_taps [expr {[column $k] + $reach}] }
lappend x_taps [expr {$right - 3.0}]
foreach x $x_taps {
    rect psubdiff [expr {$x - 0.205}] $y_tap [expr {$x + 0.205}] $tap_top
    rect psubdiffcont [expr {$x - 0.085}] $y_tap [expr {$x + 0.085}] [expr {$tap_top - 0.12}]
    rect locali [expr {$x - 0.085}] $y_tap [expr {$x + 0.085}] [expr {$tap_top - 0.04}]
    rect mcon [expr {$x - 0.085}] $y_tap [expr {$x + 0.085}] [expr {$tap_m1_top - 0.06}]
    rect metal1 [expr {$x - 0.2}] $y_tap [expr {$x + 0.2}] $tap_m1_top
}

# KB GATE
device sky130_fd_pr__nfet_01v8 XMIN $x_nand $y_nmos w 4 l 0.15 nf 4
device sky130_fd_pr__nfet_01v8 XMINE $x_nand $y_mine w 4 l 0.15 nf 4
device sky130_fd_pr__pfet_01v8 XMIP $x_nand $y_pmos w 4 l 0.15 nf 4
device sky130_fd_pr__pfet_01v8 XMIPE $x_mipe $y_pmos w 4 l 0.15 nf 1

set x $x_nand
foreach y [list $y_nmos $y_mine] {
    rect metal1 [expr {$x - 2.5}] [expr {$y + 2.16}] [expr {$x + 0.865}] [expr {$y + 2.39}]
    rect metal1 [expr {$x - 2.5}] [expr {$y - 2.39}] [expr {$x + 0.385}] [expr {$y - 2.16}]
    rect mcon [expr {$x + 1.445}] [expr {$y - 2.3}] [expr {$x + 1.615}] [expr {$y + 2.3}]
}
rect metal1 [expr {$x + 1.415}] [expr {$y_mine - 2.4}] [expr {$x + 1.645}] [expr {$y_nmos + 2.4}]

set y $y_nmos
rect metal2 [expr {$x - 0.7}] [expr {$y + 0.3}] [expr {$x_kb + 0.5}] [expr {$y + 1.7}]
strip_vias [expr {$x - 0.96}] 0.48 5 1 [expr {$y + 0.3}] [expr {$y + 1.7}]
via via2 $x_kb [expr {$y + 1.0}] 0.6 1.0
rect metal2 3.5 [expr {$y - 1.7}] [expr {$x + 1.09}] [expr {$y - 0.3}]
strip_vias [expr {$x - 0.96}] 0.48 5 0 [expr {$y - 1.7}] [expr {$y - 0.3}]

set y $y_mine
rect metal2 3.5 [expr {$y + 0.3}] [expr {$x + 0.7}] [expr {$y + 1.7}]
strip_vias [expr {$x - 0.96}] 0.48 5 1 [expr {$y + 0.3}] [expr {$y + 1.7}]
rect metal2 0 [expr {$y - 1.7}] [expr {$x + 1.8}] [expr {$y - 0.3}]
strip_vias [expr {$x - 0.96}] 0.48 5 0 [expr {$y - 1.7}] [expr {$y - 0.3}]
via via1 [expr {$x + 1.53}] [expr {$y - 1.0}] 0.26 1.2
rect metal1 [expr {$x - 2.5}] [expr {$y - 2.39}] [expr {$x - 2.2}] [expr {$y + 2.39}]

# KBS between MIN and MINE
rect metal2 3.5 [expr {$y_mine + 0.3}] 4.1 [expr {$y_nmos - 0.3}]

set y $y_pmos
rect metal2 [expr {$x - 1.09}] [expr {$y + 0.3}] [expr {$x_kb + 3.0}] [expr {$y + 1.7}]
strip_vias [expr {$x - 0.96}] 0.48 5 0 [expr {$y + 0.3}] [expr {$y + 1.7}]
rect metal2 [expr {$x - 0.61}] [expr {$y - 1.7}] [expr {$x_mipe}] [expr {$y - 0.3}]
strip_vias [expr {$x - 0.96}] 0.48 5 1 [expr {$y - 1.7}] [expr {$y - 0.3}]
via via2 $x_kb [expr {$y - 1.0}] 0.6 1.0
rect mcon [expr {$x + 1.445}] [expr {$y - 2.3}] [expr {$x + 1.615}] [expr {$y + 2.3}]
rect metal1 [expr {$x + 1.415}] [expr {$y - 2.4}] [expr {$x + 1.645}] [expr {$y + 2.4}]
via via1 [expr {$x + 1.53}] [expr {$y + 1.0}] 0.26 1.2
rect metal1 [expr {$x - 2.5}] [expr {$y + 2.205}] [expr {$x + 0.865}] [expr {$y + 2.435}]
rect metal1 [expr {$x - 2.5}] [expr {$y - 2.435}] [expr {$x + 0.385}] [expr {$y - 2.205}]

# MIPE
strip_vias [expr {$x_mipe - 0.22}] 0.44 2 0 [expr {$y - 1.7}] [expr {$y - 0.3}]
strip_vias [expr {$x_mipe - 0.22}] 0.44 2 1 [expr {$y + 0.3}] [expr {$y + 1.7}]
rect mcon [expr {$x_mipe + 0.705}] [expr {$y - 2.3}] [expr {$x_mipe + 0.875}] [expr {$y + 2.3}]
rect metal1 [expr {$x_mipe + 0.675}] [expr {$y - 2.4}] [expr {$x_mipe + 0.905}] [expr {$y + 2.4}]
via via1 [expr {$x_mipe + 0.79}] [expr {$y + 1.0}] 0.26 1.2
rect metal1 [expr {$x_mipe - 0.145}] [expr {$y - 2.6}] [expr {$x_mipe + 0.145}] [expr {$y - 2.205}]

# KBN input
rect metal1 [expr {$x - 2.5}] [expr {$y_nmos - 2.39}] [expr {$x - 2.2}] [expr {$y_pmos + 2.435}]
rect metal1 [expr {$x_kbn - 0.25}] 38.85 [expr {$x - 2.2}] 39.15
m1_to_m3 $x_kbn 39.0
rect metal3 [expr {$x_kbn - 0.5}] 2.8 [expr {$x_kbn + 0.5}] 39.4

# ON input
via via1 0.3 [expr {$y_mine + 0.6}]
rect metal1 0.05 [expr {$y_mine + 0.45}] [expr {$x - 2.2}] [expr {$y_mine + 0.75}]
rect metal2 0 [expr {$y_mine + 0.35}] 0.6 [expr {$y_pmos + 4.2}]
rect metal2 0 [expr {$y_pmos + 3.6}] [expr {$x_mipe + 0.25}] [expr {$y_pmos + 4.2}]
rect metal2 [expr {$x_mipe - 0.25}] [expr {$y_pmos + 2.3}] [expr {$x_mipe + 0.25}] [expr {$y_pmos + 4.2}]
via via1 $x_mipe [expr {$y_pmos + 2.52}]

# KB output
rect metal3 [expr {$x_kb - 0.5}] [expr {$y_nmos + 0.3}] [expr {$x_kb + 0.5}] [expr {$y_pmos - 0.3}]
net_label KB metal3 [expr {$x_kb - 0.5}] 39.0 [expr {$x_kb + 0.5}] 39.4

# VDD TRUNK AND RAIL
set x_vdd [expr {[column 1] - $reach}]
via via2 $x_vdd [expr {$y_pmos + 1.0}] 0.6 1.0
rect metal3 [expr {$x_vdd - 0.5}] 41.0 [expr {$x_vdd + 0.5}] $top
rect metal2 [expr {$x_vdd - 0.5}] [expr {$y_rail - 0.4}] [expr {[column 5] - 9.0}] [expr {$y_rail + 0.4}]
via via2 $x_vdd $y_rail 0.6 0.6

# EN-LOW PULL-UP
# MNTX1, MRTX1 and MG1 take a row of their own above the first well pair, next to G1,
# X1 and the VDD rail, which keeps TX1 to a short metal2 stub. MTX1 sits past G1 over
# MXB1, whose outer ring strip carries X1 up to it.
set y $y_pullup
set x_pulldown 12.6
set x_follower 16.4
set x_pullup 21.5
set x_well_pullup 28.91
set x_well_tie [expr {[column 1] - 5.975}]
device sky130_fd_pr__nfet_g5v0d10v5 XMNTX1 $x_pulldown $y w 1 l 0.5 nf 1
device sky130_fd_pr__pfet_g5v0d10v5 XMRTX1 $x_follower $y w 1 l 0.5 nf 1
device sky130_fd_pr__pfet_g5v0d10v5 XMG1 $x_pullup $y w 1 l 0.5 nf 1
device sky130_fd_pr__pfet_g5v0d10v5 XMTX1 $x_well_pullup $y w 1 l 0.5 nf 1

# VSS from the side tap, which passes under the KB wire on local interconnect
set x_tap [lindex $x_taps 0]
rect mcon [expr {$x_tap - 0.085}] [expr {$y_clamp + 3.45}] [expr {$x_tap + 0.085}] [expr {$y_clamp + 3.8}]
rect metal1 [expr {$x_tap - 0.15}] [expr {$y_clamp + 3.1}] [expr {$x_tap + 0.15}] [expr {$y - 1.32}]
rect mcon [expr {$x_tap - 0.085}] [expr {$y - 1.55}] [expr {$x_tap + 0.085}] [expr {$y - 1.38}]
rect locali [expr {$x_pulldown - 1.0}] [expr {$y - 0.1}] [expr {$x_pulldown - 0.31}] [expr {$y + 0.1}]

# OFF
rect metal1 0 [expr {$y - 0.935}] [expr {$x_follower + 0.23}] [expr {$y - 0.66}]

# TX1
foreach xd [list [expr {$x_pulldown + 0.395}] [expr {$x_follower - 0.395}]] {
    rect via1 [expr {$xd - 0.13}] [expr {$y - 0.4}] [expr {$xd + 0.13}] [expr {$y + 0.4}]
    rect metal2 [expr {$xd - 0.15}] [expr {$y - 0.4}] [expr {$xd + 0.15}] [expr {$y + 1.5}]
}
rect metal2 [expr {$x_pulldown + 0.245}] [expr {$y + 1.0}] [expr {$x_well_pullup + 0.25}] [expr {$y + 1.5}]
foreach xg [list $x_pullup $x_well_pullup] {
    rect metal1 [expr {$xg - 0.23}] [expr {$y + 0.705}] [expr {$xg + 0.23}] [expr {$y + 1.1}]
    via via1 $xg [expr {$y + 1.25}]
}

# X1 to the rings of MRTX1 and MG1 and to MRTX1's source
rect metal1 [expr {$x_well_tie - 0.115}] [expr {$y_well + 2.3}] [expr {$x_well_tie + 0.115}] [expr {$y + 0.1}]
rect metal1 [expr {$x_follower + 0.28}] [expr {$y - 0.115}] [expr {$x_pullup - 0.92}] [expr {$y + 0.115}]
rect mcon [expr {$x_follower + 0.98}] [expr {$y - 0.085}] [expr {$x_follower + 1.15}] [expr {$y + 0.085}]
rect mcon [expr {$x_pullup - 1.15}] [expr {$y - 0.085}] [expr {$x_pullup - 0.98}] [expr {$y + 0.085}]

# X1 to MTX1's drain and ring, down MXB1's outer ring strip
set x_ring [expr {[column 1] + 5.975}]
rect metal1 [expr {$x_well_pullup + 0.28}] [expr {$y - 0.115}] [expr {$x_ring + 0.115}] [expr {$y + 0.115}]
rect mcon [expr {$x_ring - 0.085}] [expr {$y - 0.085}] [expr {$x_ring + 0.085}] [expr {$y + 0.085}]
rect metal1 [expr {$x_ring - 0.115}] [expr {$y_well + 2.3}] [expr {$x_ring + 0.115}] [expr {$y + 0.145}]

# VDD to the sources of MG1 and MTX1
foreach xs [list $x_pullup $x_well_pullup] {
    rect via1 [expr {$xs - 0.525}] [expr {$y - 0.4}] [expr {$xs - 0.265}] [expr {$y + 0.4}]
    rect metal2 [expr {$xs - 0.545}] [expr {$y_rail}] [expr {$xs - 0.245}] [expr {$y + 0.4}]
}

# G1 from MG1's drain
rect metal1 [expr {$x_pullup + 0.28}] [expr {$y - 0.1}] [expr {[column 1] + 0.25}] [expr {$y + 0.1}]
via via1 [column 1] $y
via via2 [column 1] $y
via via3 [column 1] $y 0.6 0.6

# PORTS
net_label VDD metal3 [expr {$x_vdd - 0.5}] [expr {$top - 0.5}] [expr {$x_vdd + 0.5}] $top 1
net_label VSS metal2 0 [expr {$y_mine - 1.7}] 0.5 [expr {$y_mine - 0.3}] 2
net_label KAN metal3 0 0 0.5 2.0 3
net_label KBN metal3 0 2.8 0.5 4.8 4
set index 5
foreach name $downstream {
    set x [expr {[column [expr {$index - 4}]] + $reach}]
    net_label $name metal3 [expr {$x - 0.5}] [expr {$top - 0.5}] [expr {$x + 0.5}] $top $index
    incr index
}
for {set k 1} {$k <= 5} {incr k} {
    set x [column $k]
    net_label G$k metal4 [expr {$x - 0.5}] [expr {$top - 0.5}] [expr {$x + 0.5}] $top $index
    incr index
}
net_label ON metal2 0 39.0 0.5 40.0 15
net_label OFF metal1 0 [expr {$y_pullup - 0.935}] 0.5 [expr {$y_pullup - 0.66}] 16

gds write ../auxpump.gds
quit -noprompt
