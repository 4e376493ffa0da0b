# Tail bias mirror layout

# Paint one rectangle given in um
proc tx_driver_bias_paint {layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

# Place a generated device with its lower-left corner at (x, y)
proc tx_driver_bias_device {name device x y args} {
    box position [format %.3f $x]um [format %.3f $y]um
    magic::gencell sky130::$device $name {*}$args
}

# Label a port on the metal under the given rectangle
proc tx_driver_bias_port {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc draw_tx_driver_bias {} {
    cellname create tx_driver_bias
    load tx_driver_bias
    box values 0 0 0 0

    # Set the floorplan: the decap fills the cell, and the mirror sits under
    # its lower left corner next to the plate vias and pins on the left edge
    set plate_x 2.5
    set block_x 3.6
    set rail_right [expr {$block_x + 5.82}]
    set pitch_diode 0.79
    set pitch_switch 0.48

    # Place the decap, the switch and the diode
    tx_driver_bias_device xdecap sky130_fd_pr__cap_mim_m3_1 $plate_x 0 w 30 l 30
    tx_driver_bias_device xswitch sky130_fd_pr__nfet_01v8 $block_x 1.4 \
        w 1 l 0.15 nf 7 guard 0 viagate 0
    tx_driver_bias_device xdiode sky130_fd_pr__nfet_01v8 $block_x 3.49 \
        w 1 l 0.5 nf 7 guard 0 topc 1 botc 0 viagate 0

    # Tap the substrate under the vss rail
    tx_driver_bias_paint psd $block_x 0.745 $rail_right 1.155
    tx_driver_bias_paint psc [expr {$block_x + 0.12}] 0.865 [expr {$rail_right - 0.12}] 1.035
    tx_driver_bias_paint li [expr {$block_x + 0.04}] 0.785 [expr {$rail_right - 0.04}] 1.115
    tx_driver_bias_paint mcon [expr {$block_x + 0.12}] 0.865 [expr {$rail_right - 0.12}] 1.035

    # Draw the vss, src and nbias rails from the bottom
    tx_driver_bias_paint metal1 0 0.6 $rail_right 1.3
    tx_driver_bias_paint metal1 [expr {$block_x + 0.3}] 2.98 $rail_right 3.42
    tx_driver_bias_paint metal1 0 4.79 $rail_right 5.49

    # Run switch sources down to vss and drains up to src
    for {set col 0} {$col <= 7} {incr col} {
        set x [expr {$block_x + 0.145 + $col * $pitch_switch}]
        if {$col % 2 == 0} {
            tx_driver_bias_paint metal1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] 2.0
        } else {
            tx_driver_bias_paint metal1 [expr {$x - 0.115}] 2.6 [expr {$x + 0.115}] 3.2
        }
    }

    # Run diode drains up to nbias and sources down to src
    for {set col 0} {$col <= 7} {incr col} {
        set x [expr {$block_x + 0.145 + $col * $pitch_diode}]
        if {$col % 2 == 0} {
            tx_driver_bias_paint metal1 [expr {$x - 0.115}] 4.44 [expr {$x + 0.115}] 5.04
        } else {
            tx_driver_bias_paint metal1 [expr {$x - 0.115}] 3.2 [expr {$x + 0.115}] 3.8
        }
    }

    # Join the switch gate contacts on the left and take them out to vdd
    set gate_x [expr {$block_x - 0.55}]
    tx_driver_bias_paint li $gate_x 1.48 [expr {$block_x + 0.145 + 6.5 * $pitch_switch + 0.165}] 1.65
    tx_driver_bias_paint li $gate_x 3.03 [expr {$block_x + 0.145 + 5.5 * $pitch_switch + 0.165}] 3.2
    tx_driver_bias_paint li $gate_x 1.48 [expr {$gate_x + 0.3}] 3.2
    tx_driver_bias_paint mcon [expr {$gate_x + 0.065}] 2.115 [expr {$gate_x + 0.235}] 2.285
    tx_driver_bias_paint metal1 0 1.9 [expr {$gate_x + 0.3}] 2.5

    # Tie the diode gates to the nbias rail
    tx_driver_bias_paint li [expr {$block_x + 0.145}] 4.81 [expr {$rail_right - 0.145}] 5.14
    for {set finger 0} {$finger < 7} {incr finger} {
        set x [expr {$block_x + 0.145 + ($finger + 0.5) * $pitch_diode}]
        tx_driver_bias_paint mcon [expr {$x - 0.085}] 4.91 [expr {$x + 0.085}] 5.08
    }

    # Drop the bottom plate (nbias) to the nbias rail through a metal3 tab
    tx_driver_bias_paint metal3 1.8 4.79 $plate_x 5.49
    tx_driver_bias_paint via2 1.9 4.89 2.4 5.39
    tx_driver_bias_paint metal2 1.8 4.79 2.5 5.49
    tx_driver_bias_paint via1 1.9 4.89 2.4 5.39

    # Drop the top plate (vss) to the vss rail through a metal3 island,
    # kept 1.34 um off the cap as capm.11 asks of unrelated metal3
    tx_driver_bias_paint metal4 0.3 0.6 3.3 1.3
    tx_driver_bias_paint via3 0.4 0.7 1.2 1.2
    tx_driver_bias_paint metal3 0.3 0.6 1.3 1.3
    tx_driver_bias_paint via2 0.4 0.7 1.2 1.2
    tx_driver_bias_paint metal2 0.3 0.6 1.3 1.3
    tx_driver_bias_paint via1 0.4 0.7 1.2 1.2

    # Label the pins
    tx_driver_bias_port vss metal1 0 0.6 0.3 1.3
    tx_driver_bias_port vdd metal1 0 1.9 0.3 2.5
    tx_driver_bias_port nbias metal1 0 4.79 0.3 5.49

    writeall force tx_driver_bias {*}[cellname list children tx_driver_bias]
}
