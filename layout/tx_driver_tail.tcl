# Trimmed nmos tail layout

# Paint one rectangle given in um
proc tx_driver_tail_paint {layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

# Place a generated device with its lower-left corner at (x, y)
proc tx_driver_tail_device {name device x y args} {
    box position [format %.3f $x]um [format %.3f $y]um
    magic::gencell sky130::$device $name {*}$args
}

# Drop a via1 with metal1 reaching 0.03 um past it in y, because the metal2
# over every via1 in this cell runs on in x
proc tx_driver_tail_via1 {x1 y1 x2 y2} {
    tx_driver_tail_paint metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    tx_driver_tail_paint via1 $x1 $y1 $x2 $y2
}

# Label a port on the metal under the given rectangle
proc tx_driver_tail_port {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Paint a rectangle given by two offsets from a switch row's centre line,
# mirrored for a row whose drains face down
proc tx_driver_tail_span {layer x1 x2 centre flip a b} {
    set y1 [expr {$centre + $flip * $a}]
    set y2 [expr {$centre + $flip * $b}]
    tx_driver_tail_paint $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Draw one switch centred on its diffusion with its drains toward flip (1 up,
# -1 down): sources down to the vss rail, drains to a rail that starts at the
# segment's bus, and the gate out to the left edge on a metal2 stub
proc tx_driver_tail_switch {name nf x centre flip bus_x rail_near rail_far stub} {
    set pitch 0.48
    tx_driver_tail_device $name sky130_fd_pr__nfet_01v8 $x [expr {$centre - 0.94}] \
        w 1 l 0.15 nf $nf guard 0 viagate 0
    if {$flip < 0} {
        select cell $name
        upsidedown
        select clear
    }

    # Run sources and drains to their rails
    for {set col 0} {$col <= $nf} {incr col} {
        set cx [expr {$x + 0.145 + $col * $pitch}]
        if {$col % 2 == 0} {
            tx_driver_tail_span metal1 [expr {$cx - 0.115}] [expr {$cx + 0.115}] $centre $flip -1.44 -0.34
        } else {
            tx_driver_tail_span metal1 [expr {$cx - 0.115}] [expr {$cx + 0.115}] $centre $flip 0.36 $rail_far
        }
    }
    set last_drain [expr {$x + 0.145 + ($nf - 1 + $nf % 2) * $pitch + 0.115}]
    tx_driver_tail_span metal1 $bus_x $last_drain $centre $flip $rail_near $rail_far

    # Join the gate contacts, even fingers on the vss side and odd ones across
    set gate_x [expr {$x - 0.47}]
    set last_even [expr {$x + 0.145 + (2 * (($nf - 1) / 2) + 0.5) * $pitch + 0.165}]
    set last_odd [expr {$x + 0.145 + (2 * ($nf / 2) - 0.5) * $pitch + 0.165}]
    tx_driver_tail_span li $gate_x $last_even $centre $flip -0.86 -0.69
    tx_driver_tail_span li $gate_x $last_odd $centre $flip 0.69 0.86
    tx_driver_tail_span li $gate_x [expr {$gate_x + 0.3}] $centre $flip -0.86 0.86

    # Take the gate out on its stub
    tx_driver_tail_paint mcon [expr {$gate_x + 0.065}] [expr {$stub + 0.045}] \
        [expr {$gate_x + 0.235}] [expr {$stub + 0.215}]
    tx_driver_tail_via1 [expr {$gate_x + 0.02}] $stub [expr {$gate_x + 0.28}] [expr {$stub + 0.26}]
    tx_driver_tail_paint metal2 0 $stub [expr {$gate_x + 0.31}] [expr {$stub + 0.26}]
    return $last_drain
}

# Double a switch row's rail in metal2 over its whole length, reaching a
# further distance toward the devices, with a via1 strip along the rail
proc tx_driver_tail_strap {x1 x2 centre flip near far {reach 0}} {
    tx_driver_tail_span metal2 $x1 $x2 $centre $flip [expr {$near - $reach}] $far
    tx_driver_tail_span via1 [expr {$x1 + 0.05}] [expr {$x2 - 0.05}] $centre $flip \
        [expr {$near + 0.1}] [expr {$far - 0.1}]
}

# Draw the vss rail of a switch row over its substrate tap strip
proc tx_driver_tail_vss_rail {rail_x1 rail_x2 tap_x1 tap_x2 centre flip} {
    tx_driver_tail_span metal1 $rail_x1 $rail_x2 $centre $flip -1.84 -1.04
    tx_driver_tail_span psd $tap_x1 $tap_x2 $centre $flip -1.645 -1.235
    tx_driver_tail_span li [expr {$tap_x1 + 0.04}] [expr {$tap_x2 - 0.04}] $centre $flip -1.605 -1.275
    foreach layer {psc mcon} {
        tx_driver_tail_span $layer [expr {$tap_x1 + 0.12}] [expr {$tap_x2 - 0.12}] $centre $flip -1.525 -1.355
    }
}

proc draw_tx_driver_tail {} {
    cellname create tx_driver_tail
    load tx_driver_tail
    box values 0 0 0 0

    # Set the floorplan: source buses on the left, tail rows above their
    # switches, tail and vss buses on the right
    set array_x 7.0
    set pitch 0.79
    set right_x1 27.3
    set right_x2 30.3
    set nbias_x1 0.7
    set nbias_x2 1.1
    # Source bus widths follow each segment's current at code 31 and 0.65
    # mA/um of metal1, 0.2 um apart so that the array keeps its place
    set bus_x1 [dict create s_fixed 1.3 s4 3.6 s3 4.55 s2 5.15 s1 5.65 s0 6.15]
    set bus_x2 [dict create s_fixed 3.4 s4 4.35 s3 4.95 s2 5.45 s1 5.95 s0 6.45]
    set source_net [dict create F s_fixed 4 s4 3 s3 2 s2 1 s1 0 s0]
    set rail_height [dict create s_fixed 0.6 s4 0.6 s3 0.4 s2 0.3 s1 0.3 s0 0.3]

    # List the switch rows from the bottom by centre line and drain side.
    # Every other row is mirrored so that neighbours share a drain or vss
    # rail. The four small segments sit side by side under a stack of rails,
    # each rail starting at its own bus so that none crosses another bus.
    set switch_rows {
        {1.84 1 {{xfixed_sw_a 31 s_fixed en}}}
        {4.36 -1 {{xfixed_sw_b 31 s_fixed en}}}
        {7.24 1 {{xfixed_sw_c 31 s_fixed en}}}
        {10.66 -1 {{xseg4_sw 32 s4 on4}}}
        {13.54 1 {{xseg3_sw 16 s3 on3} {xseg2_sw 8 s2 on2} {xseg1_sw 4 s1 on1} {xseg0_sw 2 s0 on0}}}
    }

    # Draw the switches, giving each gate stub its own track in the row
    set bus_bottom [dict create]
    set stub_y [dict create]
    foreach row $switch_rows {
        lassign $row centre flip devices
        tx_driver_tail_vss_rail $array_x $right_x2 $array_x 26.5 $centre $flip

        # Strap the vss rail in metal2 out to the vss bus, for up to 0.87 mA
        # where two rows share it
        tx_driver_tail_strap $array_x $right_x1 $centre $flip -1.84 -1.04
        set x $array_x
        set rail_near 0.96
        set track 0
        foreach device $devices {
            lassign $device name nf net gate
            set rail_far [expr {$rail_near + [dict get $rail_height $net]}]
            set stub [expr {$centre - 0.13 + $flip * (0.4 * $track - 0.74)}]
            set rail_end [tx_driver_tail_switch $name $nf $x $centre $flip [dict get $bus_x1 $net] $rail_near $rail_far $stub]

            # Strap the fixed part's and the largest segment's drain rails,
            # up to 0.87 mA where two rows share one, in metal2 from the bus
            if {$net in {s_fixed s4}} {
                tx_driver_tail_strap [dict get $bus_x1 $net] $rail_end $centre $flip \
                    $rail_near $rail_far 0.45
            }
            if {![dict exists $bus_bottom $net]} {
                dict set bus_bottom $net [expr {min($centre + $flip * $rail_near, $centre + $flip * $rail_far)}]
            }
            dict lappend stub_y $gate $stub
            set x [expr {$x + $nf * 0.48 + 0.29 + 0.9}]
            set rail_near [expr {$rail_far + 0.3}]
            incr track
        }
    }

    # List the tail rows from the bottom. Each slot names a pair of fingers
    # that share a source, placed point-symmetric about the centre slot. A
    # row has 24 fingers and ends in dummies with gate, source and drain on
    # tail, except that the row marked odd ends in the fixed part's 93rd
    # finger. No dummy rows fence the array, to keep their gates off the tail
    # node, so every segment takes its fair share of the outer rows instead.
    set tail_rows {
        {F F F 4 F F F 4 F F F}
        {F 4 F F F F F F F 4 F}
        {F 3 F 4 3 F 3 4 F 3 F}
        {4 4 2 2 1 0 1 2 2 4 4}
        {F 3 F 4 3 F 3 4 F 3 F odd}
        {F 4 F F F F F F F 4 F}
        {F F F 4 F F F 4 F F F}
    }
    set nf 24
    # Tracks stack in their buses' order from the left, so that under each
    # track's own bus the next track down has not started yet
    set track_order {F 4 3 2 1 0}
    set array_bottom 16.75
    set y $array_bottom
    set row 0
    foreach slots $tail_rows {
        set odd [expr {[lindex $slots end] eq "odd"}]
        if {$odd} {set slots [lrange $slots 0 end-1]}
        set real [expr {2 * [llength $slots] + $odd}]
        tx_driver_tail_device xrow$row sky130_fd_pr__nfet_01v8 $array_x $y \
            w 1 l 0.5 nf $nf guard 0 topc 1 botc 0 viagate 0

        # Stack a track for each source in the row, the top one over the diffusion
        set track_top [expr {$y + 1.08}]
        set track [dict create]
        set track_end [dict create]
        foreach code $track_order {
            if {$code ni $slots} continue
            set height [expr {$code eq "F" ? 0.36 : 0.26}]
            dict set track $code [list [expr {$track_top - $height}] $track_top]
            # Raise the fixed track 0.14 um into the free space above, for up
            # to 18 fingers (0.26 mA)
            if {$code eq "F"} {
                dict set track F [list [expr {$track_top - $height}] [expr {$track_top + 0.14}]]
            }
            set track_top [expr {$track_top - $height - 0.14}]
        }

        # Run drains and dummy ends up to the tail rail, sources down to their track
        for {set col 0} {$col <= $nf} {incr col} {
            set cx [expr {$array_x + 0.145 + $col * $pitch}]
            set code {}
            if {$col % 2 == 0 && $col >= 2} {
                set code [lindex $slots [expr {$col / 2 - 1}]]
                if {$odd && $col == $nf} {set code F}
            }
            if {$code eq {}} {
                tx_driver_tail_paint metal1 [expr {$cx - 0.115}] [expr {$y + 1.0}] [expr {$cx + 0.115}] [expr {$y + 1.85}]
                continue
            }
            lassign [dict get $track $code] t1 t2
            set middle [expr {($t1 + $t2) / 2}]
            tx_driver_tail_paint metal1 [expr {$cx - 0.115}] [expr {$t1 - 0.03}] [expr {$cx + 0.115}] [expr {$y + 0.5}]
            tx_driver_tail_via1 [expr {$cx - 0.13}] [expr {$middle - 0.13}] [expr {$cx + 0.13}] [expr {$middle + 0.13}]
            dict set track_end $code [expr {$cx + 0.16}]
        }

        # Run the tracks out to their buses
        # A row holds up to 18 fixed fingers (0.26 mA, 5 cuts) and up to 8 of a
        # segment (0.12 mA), so a segment's track drops a pad over its narrow bus
        # for a second cut, below the track where no other track crosses the bus.
        dict for {code span} $track {
            lassign $span t1 t2
            set middle [expr {($t1 + $t2) / 2}]
            set net [dict get $source_net $code]
            set x1 [dict get $bus_x1 $net]
            set x2 [dict get $bus_x2 $net]
            tx_driver_tail_paint metal2 [expr {$x1 - 0.03}] $t1 [dict get $track_end $code] $t2
            if {$code eq "F"} {
                tx_driver_tail_via1 [expr {$x1 + 0.02}] [expr {$middle - 0.13}] [expr {$x2 - 0.02}] [expr {$middle + 0.13}]
            } else {
                tx_driver_tail_paint metal2 [expr {$x1 - 0.03}] [expr {$t2 - 0.68}] [expr {$x2 + 0.03}] $t2
                tx_driver_tail_via1 [expr {$x1 + 0.02}] [expr {$t2 - 0.65}] [expr {$x2 - 0.02}] [expr {$t2 - 0.01}]
            }
        }

        # Run the tail rail out to the tail bus, 0.14 um clear of the source contacts
        tx_driver_tail_paint metal1 $array_x [expr {$y + 1.27}] $right_x2 [expr {$y + 1.85}]
        tx_driver_tail_via1 [expr {$right_x1 + 0.05}] [expr {$y + 1.44}] [expr {$right_x2 - 0.05}] [expr {$y + 1.76}]

        # Tie the dummy gates to the tail rail
        for {set finger 0} {$finger < $nf} {incr finger} {
            if {$finger >= 1 && $finger <= $real} continue
            set gx [expr {$array_x + 0.145 + ($finger + 0.5) * $pitch}]
            tx_driver_tail_paint li [expr {$gx - 0.25}] [expr {$y + 1.32}] [expr {$gx + 0.25}] [expr {$y + 1.55}]
            tx_driver_tail_paint mcon [expr {$gx - 0.085}] [expr {$y + 1.38}] [expr {$gx + 0.085}] [expr {$y + 1.55}]
        }

        # Join the other gates and step over the left dummy to the nbias bus
        set first [expr {$array_x + 0.145 + 1.5 * $pitch - 0.25}]
        set last [expr {$array_x + 0.145 + ($real + 0.5) * $pitch + 0.25}]
        tx_driver_tail_paint li $first [expr {$y + 1.32}] $last [expr {$y + 1.89}]
        tx_driver_tail_paint li $nbias_x1 [expr {$y + 1.72}] [expr {$first + 0.1}] [expr {$y + 1.89}]
        tx_driver_tail_paint mcon [expr {$nbias_x1 + 0.115}] [expr {$y + 1.72}] [expr {$nbias_x1 + 0.285}] [expr {$y + 1.89}]

        set array_top $y
        set y [expr {$y + 2.4}]
        incr row
    }
    set top [expr {$array_top + 2.56}]
    set centre_y [expr {($array_bottom + $array_top) / 2}]

    # Draw the source buses down to their switch rails, and the nbias bus
    dict for {net x1} $bus_x1 {
        tx_driver_tail_paint metal1 $x1 [dict get $bus_bottom $net] [dict get $bus_x2 $net] [expr {$array_top + 1.2}]
    }
    tx_driver_tail_paint metal1 $nbias_x1 [expr {$array_bottom + 1.6}] $nbias_x2 [expr {$array_top + 1.95}]

    # Join the three fixed switch gates
    set en_y [dict get $stub_y en]
    tx_driver_tail_paint metal1 0.7 [expr {[lindex $en_y 0] - 0.03}] 1.0 [expr {[lindex $en_y end] + 0.29}]
    foreach stub $en_y {
        tx_driver_tail_via1 0.72 $stub 0.98 [expr {$stub + 0.26}]
    }

    # Draw the tail and vss buses in metal1 and metal2 with a via array over
    # their whole height, because the tail bus carries up to 2.2 mA at code 31
    set vss_top [expr {[lindex $switch_rows end 0] - 1.04}]
    tx_driver_tail_paint metal2 $right_x1 [expr {$array_bottom + 1.35}] $right_x2 $top
    tx_driver_tail_paint metal1 $right_x1 [expr {$array_bottom + 1.35}] $right_x2 $top
    tx_driver_tail_paint via1 [expr {$right_x1 + 0.05}] [expr {$array_bottom + 1.4}] \
        [expr {$right_x2 - 0.05}] [expr {$top - 0.05}]
    tx_driver_tail_paint metal1 $right_x1 0 $right_x2 $vss_top
    tx_driver_tail_paint metal2 $right_x1 0 $right_x2 $vss_top
    tx_driver_tail_paint via1 [expr {$right_x1 + 0.05}] 0.05 [expr {$right_x2 - 0.05}] [expr {$vss_top - 0.05}]

    # Ring the cell with substrate taps, kept 0.13 um inside the edges so that
    # their implant is too, and tie them to vss on three sides
    set ring_x2 [expr {$right_x2 - 0.14}]
    set ring_y2 [expr {$top - 0.13}]
    foreach side [list [list 0.13 0.195 $ring_x2 0.605] [list 0.13 0.195 0.54 $ring_y2] \
                       [list 0.13 [expr {$ring_y2 - 0.41}] $ring_x2 $ring_y2] \
                       [list [expr {$ring_x2 - 0.41}] 0.195 $ring_x2 $ring_y2]] {
        lassign $side x1 y1 x2 y2
        tx_driver_tail_paint psd $x1 $y1 $x2 $y2
        tx_driver_tail_paint psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        tx_driver_tail_paint li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    }
    tx_driver_tail_paint metal1 0 0 0.55 $top
    tx_driver_tail_paint metal1 0 0 $array_x 0.8
    tx_driver_tail_paint mcon 0.25 0.315 [expr {$ring_x2 - 0.12}] 0.485
    tx_driver_tail_paint mcon 0.25 0.315 0.42 [expr {$ring_y2 - 0.12}]
    tx_driver_tail_paint mcon [expr {$ring_x2 - 0.29}] 0.315 [expr {$ring_x2 - 0.12}] [expr {$vss_top - 0.12}]

    # Label the pins: controls and bias on the left edge, tail and vss on the right
    set nbias_y [expr {$centre_y + 1.45}]
    tx_driver_tail_paint metal2 0 $nbias_y $nbias_x2 [expr {$nbias_y + 0.26}]
    tx_driver_tail_via1 [expr {$nbias_x1 + 0.07}] $nbias_y [expr {$nbias_x2 - 0.07}] [expr {$nbias_y + 0.26}]
    tx_driver_tail_port nbias metal2 0 $nbias_y 0.3 [expr {$nbias_y + 0.26}]
    foreach gate {en on4 on3 on2 on1 on0} {
        set stub [lindex [dict get $stub_y $gate] end]
        tx_driver_tail_port $gate metal2 0 $stub 0.3 [expr {$stub + 0.26}]
    }
    # The top places its via2 arrays inside these two pins: 28 cuts for the
    # tail's 2.25 mA at full code and 56 for vss
    tx_driver_tail_port tail metal2 $right_x1 [expr {$top - 2.0}] $right_x2 $top
    tx_driver_tail_port vss metal2 $right_x1 0 $right_x2 3.5

    writeall force tx_driver_tail {*}[cellname list children tx_driver_tail]
}
