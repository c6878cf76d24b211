# CML divide-by-two latch pair, drawn for cml_div2 and cml_quad_div2

namespace eval cml_divider {

    # Row centres, from the VSS rail up to the VDD rail
    variable y_tail 5.0
    variable y_clock 11.3
    variable y_data 17.6
    variable y_regen 25.1
    variable y_load 32.5
    variable y_vdd 36.6
    variable top 38.1

    # Latch centres and the east edge
    variable x_master 30.2
    variable x_slave 44.2
    variable east 51.2

    # Bias column (resistor centres) west of the master latch
    variable x_rbp 13.0
    variable x_rbn 15.2
    variable x_rdt 17.4
    variable x_rdb1 19.6
    variable x_rdb2 21.8

    variable defs
}

# Paint one rectangle, in microns
proc cml_divider::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Drop a via1 or via2 centred on a point
proc cml_divider::via {layer x y} {
    switch $layer {
        via1 { rect via1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}] }
        default { rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}

# Make the kit device cells once, before any placement
proc cml_divider::make_devices {} {
    variable defs
    units internal
    set nfet sky130::sky130_fd_pr__nfet_01v8
    set defs(pair) [magic::gencell_makecell $nfet w 4 l 0.15 nf 2 guard 0]
    set defs(clock) [magic::gencell_makecell $nfet w 4 l 0.15 nf 4 guard 0]
    set defs(tail) [magic::gencell_makecell $nfet w 5 l 0.5 nf 9 guard 0]
    set defs(load) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 w 2.85 l 3 guard 0]
    foreach {key length} {bias 20 top 31.5 bottom 29.25} {
        set defs($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $length guard 0]
    }
    set defs(cap) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
    units microns
}

# Place a device cell with its origin at x y
proc cml_divider::place {key name x y} {
    variable defs
    getcell $defs($key) child 0 0 parent $x $y
    identify $name
}

# One transistor of nf fingers: via1 from each source or drain strip to
# its m2 track, the gate bars, and a gate stub up to the gate track
proc cml_divider::unit {key name x y nf w pitch source_y drain_y gate_y} {
    place $key $name $x $y
    set half [expr {$w / 2.0}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]

    # Strips alternate source and drain
    for {set k 0} {$k <= $nf} {incr k} {
        via via1 [expr {$x0 + $k * $pitch}] [expr {$k % 2 == 0 ? $source_y : $drain_y}]
    }

    # Short-channel fingers are contacted top and bottom in turn,
    # so join both bars at the west edge and take the gate up from there.
    set top_last [expr {$x0 + ($nf - 0.5) * $pitch + 0.145}]
    set bottom_last [expr {$x0 + (($nf - 1) / 2 * 2 + 0.5) * $pitch + 0.145}]
    set xc [expr {$x0 - 0.485}]
    rect m1 [expr {$xc - 0.115}] [expr {$y + $half + 0.16}] $top_last [expr {$y + $half + 0.39}]
    rect m1 [expr {$xc - 0.115}] [expr {$y - $half - 0.39}] $bottom_last [expr {$y - $half - 0.16}]
    rect m1 [expr {$xc - 0.115}] [expr {$y - $half - 0.39}] [expr {$xc + 0.115}] [expr {$gate_y + 0.2}]
    via via1 $xc $gate_y
}

# Horizontal m2 track and vertical m3 column
proc cml_divider::track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
}
proc cml_divider::column {x y1 y2} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# One CML latch centred on x with output pair p n, pair sources s1 s2
# and tail t. Its data gate nets come in on the tracks of slot 0 or 1.
# ck1 drives the clock device on the data side, ck2 the other.
proc cml_divider::latch {prefix x p n s1 s2 t ck1 ck2 slot} {
    variable y_tail
    variable y_clock
    variable y_data
    variable y_regen
    variable y_load
    variable y_vdd

    # Loads beside the pair, tied to the VDD rail
    foreach {side name} {-1 R1 1 R2} {
        set xr [expr {$x + 2.2 * $side}]
        place load X${prefix}${name} $xr $y_load
        rect m1 [expr {$xr - 1.4}] [expr {$y_load + 3.4}] [expr {$xr + 1.4}] [expr {$y_vdd + 0.1}]
        set xv [expr {$x + 2.0 * $side}]
        via via1 $xv [expr {$y_load - 2.5}]
        rect m2 [expr {$xv - 0.3}] [expr {$y_load - 2.8}] [expr {$xv + 0.3}] [expr {$y_load - 2.2}]
        via via2 $xv [expr {$y_load - 2.5}]
    }

    # Data and regenerative pairs, common-centroid ABBA rows
    set yp [expr {$y_data + 1.2}]
    set yn [expr {$y_data - 1.2}]
    set g_low [expr {$y_data + 2.9 + 1.2 * $slot}]
    set g_high [expr {$g_low + 0.6}]
    set i 0
    foreach {dx drain_y gate_y} [list -3.9 $yn $g_low -1.3 $yp $g_high 1.3 $yp $g_high 3.9 $yn $g_low] {
        unit pair X${prefix}D[incr i] [expr {$x + $dx}] $y_data 2 4 0.48 $y_data $drain_y $gate_y
    }
    foreach y [list $yp $y_data $yn] {
        track $y [expr {$x - 5.0}] [expr {$x + 5.0}]
    }

    set yp [expr {$y_regen + 1.2}]
    set yn [expr {$y_regen - 1.2}]
    set gn [expr {$y_regen + 2.9}]
    set gp [expr {$y_regen + 3.5}]
    set i 0
    foreach {dx drain_y gate_y} [list -3.9 $yp $gn -1.3 $yn $gp 1.3 $yn $gp 3.9 $yp $gn] {
        unit pair X${prefix}L[incr i] [expr {$x + $dx}] $y_regen 2 4 0.48 $y_regen $drain_y $gate_y
    }
    foreach y [list $yp $y_regen $yn $gn $gp] {
        track $y [expr {$x - 5.0}] [expr {$x + 5.0}]
    }

    # Clock pair, ABBA with the data side outside
    set y1 [expr {$y_clock + 1.2}]
    set y2 [expr {$y_clock - 1.2}]
    set clock_y(ckp) [expr {$y_clock + 2.9}]
    set clock_y(ckn) [expr {$y_clock + 3.5}]
    set i 0
    foreach {dx drain_y clock} [list -5.1 $y1 $ck1 -1.7 $y2 $ck2 1.7 $y2 $ck2 5.1 $y1 $ck1] {
        unit clock X${prefix}C[incr i] [expr {$x + $dx}] $y_clock 4 4 0.48 $y_clock $drain_y $clock_y($clock)
    }
    foreach y [list $y1 $y_clock $y2] {
        track $y [expr {$x - 6.4}] [expr {$x + 6.4}]
    }

    # Tail, source strips down to the VSS rail
    place tail X${prefix}T $x $y_tail
    for {set k 0} {$k <= 9} {incr k} {
        via via1 [expr {$x + ($k - 4.5) * 0.79}] [expr {$y_tail + ($k % 2 == 0 ? -1.2 : 1.2)}]
    }
    rect m1 [expr {$x - 3.39}] [expr {$y_tail + 2.66}] [expr {$x + 3.39}] [expr {$y_tail + 2.89}]
    rect m1 [expr {$x - 0.115}] [expr {$y_tail + 2.66}] [expr {$x + 0.115}] [expr {$y_tail + 3.6}]
    via via1 $x [expr {$y_tail + 3.4}]
    track [expr {$y_tail + 1.2}] [expr {$x - 4.3}] [expr {$x + 4.3}]
    track [expr {$y_tail - 1.2}] [expr {$x - 4.3}] [expr {$x + 4.3}]
    foreach dx {-4.0 4.0} {
        rect m2 [expr {$x + $dx - 0.2}] 0.5 [expr {$x + $dx + 0.2}] [expr {$y_tail - 1.0}]
        via via1 [expr {$x + $dx}] 0.75
    }

    # Name the inner nets
    note $p [expr {$x - 2.6}] [expr {$y_data + 1.2}]
    note $n [expr {$x + 2.6}] [expr {$y_data - 1.2}]
    note $s1 [expr {$x - 4.6}] $y_data
    note $s2 [expr {$x + 4.6}] $y_regen
    note $t [expr {$x + 2.0}] $y_clock

    # Columns joining the rows
    set xp [expr {$x - 2.0}]
    set xn [expr {$x + 2.0}]
    column $xp [expr {$y_data + 1.0}] [expr {$y_load - 2.2}]
    column $xn [expr {$y_data - 1.4}] [expr {$y_load - 2.2}]
    foreach y [list [expr {$y_data + 1.2}] [expr {$y_regen + 1.2}] [expr {$y_regen + 3.5}]] { via via2 $xp $y }
    foreach y [list [expr {$y_data - 1.2}] [expr {$y_regen - 1.2}] [expr {$y_regen + 2.9}]] { via via2 $xn $y }
    column $x [expr {$y_tail + 1.0}] [expr {$y_clock + 0.2}]
    via via2 $x [expr {$y_tail + 1.2}]
    via via2 $x $y_clock
    column [expr {$x - 4.0}] [expr {$y_clock + 1.0}] [expr {$y_data + 0.2}]
    via via2 [expr {$x - 4.0}] [expr {$y_clock + 1.2}]
    via via2 [expr {$x - 4.0}] $y_data
    column [expr {$x + 4.0}] [expr {$y_clock - 1.4}] [expr {$y_regen + 0.2}]
    via via2 [expr {$x + 4.0}] [expr {$y_clock - 1.2}]
    via via2 [expr {$x + 4.0}] $y_regen
}

# Name a net on its m2 track, without making it a port
proc cml_divider::note {name x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c m2
}

# Label a port on a metal rectangle
proc cml_divider::pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

# Take an output pair east on m4 from a latch's columns; both lines
# start at the same x so that the pair sees the same wire
proc cml_divider::output {x y} {
    variable east
    foreach {dx dy} {-2.0 0 2.0 1.0} {
        set yy [expr {$y + $dy}]
        rect via3 [expr {$x + $dx - 0.2}] [expr {$yy - 0.2}] [expr {$x + $dx + 0.2}] [expr {$yy + 0.2}]
        rect m4 [expr {$x - 2.3}] [expr {$yy - 0.3}] $east [expr {$yy + 0.3}]
    }
}

# Draw the whole divider into cell name. pairs gives each latch's
# output nets as {master {p n} slave {p n}}; ported lists the latches
# whose pair are ports, in port order.
proc cml_divider::draw {name inp inn pairs ported nbias} {
    variable y_tail
    variable y_clock
    variable y_data
    variable y_vdd
    variable top
    variable x_master
    variable x_slave
    variable east
    variable x_rbp
    variable x_rbn
    variable x_rdt
    variable x_rdb1
    variable x_rdb2

    load $name -force
    catch {cellname delete "(UNNAMED)"}
    make_devices

    # Net names of the two latches
    lassign [dict get $pairs master] m(p) m(n)
    lassign [dict get $pairs slave] s(p) s(n)

    # Master, transparent on ckp, and slave, transparent on ckn
    latch M $x_master $m(p) $m(n) sm1 sm2 tm ckp ckn 0
    latch S $x_slave $s(p) $s(n) ss1 ss2 ts ckn ckp 1
    note ckp [expr {$x_master - 6.0}] [expr {$y_clock + 2.9}]
    note ckn [expr {$x_master - 6.0}] [expr {$y_clock + 3.5}]
    note vcm [expr {$x_rbn + 1.1}] 3.0

    # Cross-coupled data gate tracks between the latches
    set g [expr {$y_data + 2.9}]
    track $g [expr {$x_master - 5.0}] [expr {$x_slave + 2.3}]
    track [expr {$g + 0.6}] [expr {$x_master - 5.0}] [expr {$x_slave + 2.3}]
    via via2 [expr {$x_slave + 2.0}] $g
    via via2 [expr {$x_slave - 2.0}] [expr {$g + 0.6}]
    track [expr {$g + 1.2}] [expr {$x_master - 2.3}] [expr {$x_slave + 5.0}]
    track [expr {$g + 1.8}] [expr {$x_master - 2.3}] [expr {$x_slave + 5.0}]
    via via2 [expr {$x_master - 2.0}] [expr {$g + 1.2}]
    via via2 [expr {$x_master + 2.0}] [expr {$g + 1.8}]

    # Clock and bias tracks shared by both latches
    track [expr {$y_clock + 2.9}] [expr {$x_rbp - 0.2}] [expr {$x_slave + 6.6}]
    track [expr {$y_clock + 3.5}] [expr {$x_rbn - 0.2}] [expr {$x_slave + 6.6}]
    track [expr {$y_tail + 3.4}] [expr {$x_master - 4.3}] $east

    # Rails, with a substrate tap under VSS
    rect m1 0 0 $east 1.5
    rect m1 0 $y_vdd $east $top
    rect psd 0.3 0.15 [expr {$east - 0.3}] 0.85
    rect psc 0.45 0.3 [expr {$east - 0.45}] 0.7
    rect li 0.3 0.15 [expr {$east - 0.3}] 1.35
    rect mcon 0.45 0.95 [expr {$east - 0.45}] 1.25

    # Tap column between the latches; every n-diffusion must lie within 15 um of a tap
    set xt [expr {($x_master + $x_slave) / 2.0}]
    rect psd [expr {$xt - 0.35}] 0.15 [expr {$xt + 0.35}] 35.0
    rect psc [expr {$xt - 0.2}] 1.2 [expr {$xt + 0.2}] 34.8
    rect li [expr {$xt - 0.25}] 0.15 [expr {$xt + 0.25}] 35.0

    # Coupling caps, top plate on the input
    place cap XCCN 5.93 7.0
    place cap XCCP 5.93 19.0
    # ckp's strap and column run on past what they join so that both
    # clock nets carry the same length of wire
    rect m3 11.5 [expr {20.0 - 0.2}] [expr {$x_rbn - 0.6}] [expr {20.0 + 0.2}]
    rect m3 11.5 [expr {8.0 - 0.2}] [expr {$x_rbn + 0.2}] [expr {8.0 + 0.2}]

    # Gate bias resistors and the vcm divider
    place bias XRBP $x_rbp 14.28
    place bias XRBN $x_rbn 14.28
    place top XRDT $x_rdt 19.89
    place bottom XRDB1 $x_rdb1 18.905
    place bottom XRDB2 $x_rdb2 18.905
    column $x_rbp 8.6 25.6
    column $x_rbn 7.8 25.6
    foreach xr [list $x_rbp $x_rbn] {
        via via1 $xr 25.3
        rect m2 [expr {$xr - 0.3}] 25.0 [expr {$xr + 0.3}] 25.6
        via via2 $xr 25.3
    }
    via via2 $x_rbp [expr {$y_clock + 2.9}]
    via via2 $x_rbn [expr {$y_clock + 3.5}]
    rect m2 [expr {$x_rbp - 0.2}] 2.7 [expr {$x_rdb1 + 0.2}] 3.3
    foreach xr [list $x_rbp $x_rbn $x_rdt $x_rdb1] { via via1 $xr 3.0 }
    rect m1 [expr {$x_rdb1 - 0.175}] 34.8 [expr {$x_rdb2 + 0.175}] 35.4
    rect m1 [expr {$x_rdb2 - 0.175}] 1.4 [expr {$x_rdb2 + 0.175}] 2.5

    # Ports, in the schematic's order
    pin VDD m1 0 $y_vdd 1.0 $top
    pin VSS m1 0 0 1.0 1.5
    pin $inp m4 0.6 [expr {19.0 - 0.5}] 1.6 [expr {19.0 + 0.5}]
    pin $inn m4 0.6 [expr {7.0 - 0.5}] 1.6 [expr {7.0 + 0.5}]
    set port_y [dict create master [expr {$y_data + 3.2}] slave [expr {$y_data + 5.6}]]
    foreach latch $ported {
        set y [dict get $port_y $latch]
        set x [expr {$latch eq "master" ? $x_master : $x_slave}]
        lassign [dict get $pairs $latch] p n
        output $x $y
        pin $p m4 [expr {$east - 0.6}] [expr {$y - 0.3}] $east [expr {$y + 0.3}]
        pin $n m4 [expr {$east - 0.6}] [expr {$y + 0.7}] $east [expr {$y + 1.3}]
    }
    pin $nbias m2 [expr {$east - 0.6}] [expr {$y_tail + 3.18}] $east [expr {$y_tail + 3.62}]
}

# Write the cell and its device cells into folder
proc cml_divider::write {name folder} {
    file mkdir $folder
    select top cell
    drc off
    cd $folder
    writeall force
    gds write $name.gds
}
