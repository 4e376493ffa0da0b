# Common-mode feedback

# Paint a rectangle given in um
proc tx_driver_cmfb_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit device with its lower-left corner at x y, flipped if asked
proc tx_driver_cmfb_device {name device x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} {sideways}
    move to ${x}um ${y}um
    select clear
}

# Put a via1 strip on a device column
proc tx_driver_cmfb_column {xc y1 y2} {
    tx_driver_cmfb_rect metal1 [expr {$xc - 0.13}] [expr {$y1 - 0.05}] [expr {$xc + 0.13}] [expr {$y2 + 0.05}]
    tx_driver_cmfb_rect via1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2
}

# Put a single via1 between met1 and met2
proc tx_driver_cmfb_via {xc yc} {
    tx_driver_cmfb_rect metal1 [expr {$xc - 0.18}] [expr {$yc - 0.18}] [expr {$xc + 0.18}] [expr {$yc + 0.18}]
    tx_driver_cmfb_rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    tx_driver_cmfb_rect metal2 [expr {$xc - 0.18}] [expr {$yc - 0.18}] [expr {$xc + 0.18}] [expr {$yc + 0.18}]
}

# Label a port on the metal under a rectangle
proc tx_driver_cmfb_port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

proc draw_tx_driver_cmfb {} {
    cellname create tx_driver_cmfb
    load tx_driver_cmfb

    # Set the floorplan: Miller capacitor on top, termination on the centre line
    # below it, nmos on its left and pmos on its right
    set width 64.72
    set centre 32.36
    set mim_y 20.0

    # Place the termination with both guard rings sharing their inner side
    tx_driver_cmfb_device xterm_p sky130_fd_pr__res_generic_po [expr {$centre + 0.265 - 9.66}] 0 0 w 8 l 8.3
    tx_driver_cmfb_device xterm_n sky130_fd_pr__res_generic_po [expr {$centre - 0.265}] 0 1 w 8 l 8.3

    # Strap the pad heads to the bottom edge, 8 um wide for 2.7 mA
    foreach {x1 x2} {23.815 31.775 32.945 40.905} {
        tx_driver_cmfb_rect metal2 $x1 0 $x2 2.925
        tx_driver_cmfb_rect via1 [expr {$x1 + 0.2}] 1.0 [expr {$x2 - 0.2}] 2.8
    }

    # Join the two inner heads into the common head
    tx_driver_cmfb_rect metal1 31.7 11.335 33.02 13.38

    # Contact the centre tap
    # This via is the only joint between ctap's met2 and the common head.
    tx_driver_cmfb_rect via1 [expr {$centre - 0.6}] 11.6 [expr {$centre + 0.6}] 13.1

    # Route ctap over the left head to the input pair and up to the capacitor
    tx_driver_cmfb_rect metal2 20.0 11.5 [expr {$centre + 0.7}] 13.2
    tx_driver_cmfb_rect metal2 20.0 7.6 20.6 13.2
    tx_driver_cmfb_rect metal2 [expr {$centre - 0.7}] 11.5 [expr {$centre + 0.7}] 17.8

    # Widen the common head's met1 to 5.77 um, down over the resistor ends
    # and up to the wide-metal spacing from the en line, for up to 3.7 mA
    # reversing with the data at code 31. It stays in met1 so that the
    # centre-tap via remains the only joint with ctap's met2.
    tx_driver_cmfb_rect metal1 23.815 9.55 40.905 15.32

    # Place the switch, the tail and the input pair
    tx_driver_cmfb_device xtail_sw sky130_fd_pr__nfet_01v8 2.0 1.0 0 w 1 l 0.15 nf 12 viagb 100
    tx_driver_cmfb_device xtail sky130_fd_pr__nfet_01v8 2.0 4.1 0 w 1 l 0.5 nf 12
    tx_driver_cmfb_device xin_r sky130_fd_pr__nfet_01v8_lvt 2.0 7.2 0 w 5 l 0.5 nf 4
    tx_driver_cmfb_device xin_c sky130_fd_pr__nfet_01v8_lvt 6.83 7.2 0 w 5 l 0.5 nf 4

    # Draw the vss strap and tie the switch's guard ring to it
    tx_driver_cmfb_rect metal2 0 0 9.6 1.5
    tx_driver_cmfb_rect metal1 2.29 1.1 9.14 1.46
    tx_driver_cmfb_rect via1 2.5 1.15 8.9 1.41

    # Join the switch gates to en
    # The kit alternates short gates' contacts between bottom and top.
    tx_driver_cmfb_rect metal1 0.3 1.66 8.02 1.89
    tx_driver_cmfb_rect metal1 0.3 3.21 8.5 3.44
    tx_driver_cmfb_rect metal1 0.3 1.66 0.7 16.0

    # Connect the switch: sources down to vss, drains up to tail_s
    for {set k 0} {$k <= 12} {incr k} {
        set xc [expr {2.835 + 0.48 * $k}]
        tx_driver_cmfb_column $xc 2.15 2.95
        if {$k % 2} {
            tx_driver_cmfb_rect metal2 [expr {$xc - 0.16}] 2.1 [expr {$xc + 0.16}] 4.0
        } else {
            tx_driver_cmfb_rect metal2 [expr {$xc - 0.16}] 1.4 [expr {$xc + 0.16}] 3.0
        }
    }
    tx_driver_cmfb_rect metal2 2.6 3.5 12.5 4.6

    # Connect the tail: sources down to tail_s, drains up to ota_s
    for {set k 0} {$k <= 12} {incr k} {
        set xc [expr {2.835 + 0.79 * $k}]
        tx_driver_cmfb_column $xc 5.25 6.05
        if {$k % 2} {
            tx_driver_cmfb_rect metal2 [expr {$xc - 0.16}] 5.2 [expr {$xc + 0.16}] 7.2
        } else {
            tx_driver_cmfb_rect metal2 [expr {$xc - 0.16}] 4.0 [expr {$xc + 0.16}] 6.1
        }
    }
    tx_driver_cmfb_rect metal2 2.6 6.6 11.7 7.7

    # Join the tail gates to the nbias pin
    tx_driver_cmfb_rect metal1 1.0 4.76 12.15 4.99
    tx_driver_cmfb_via 1.2 4.875
    tx_driver_cmfb_rect metal2 0 4.6 1.38 5.15

    # Connect the input pair: sources down to ota_s, drains up to their own straps
    foreach x0 {2.835 7.665} {
        for {set k 0} {$k <= 4} {incr k} {
            set xc [expr {$x0 + 0.79 * $k}]
            tx_driver_cmfb_column $xc 8.35 13.15
            if {$k % 2} {
                tx_driver_cmfb_rect metal2 [expr {$xc - 0.16}] 8.3 [expr {$xc + 0.16}] 14.6
            } else {
                tx_driver_cmfb_rect metal2 [expr {$xc - 0.16}] 7.2 [expr {$xc + 0.16}] 13.2
            }
        }
    }
    tx_driver_cmfb_rect metal2 3.3 14.4 5.55 15.2
    tx_driver_cmfb_rect metal2 8.1 14.4 10.35 15.2

    # Join the input gates to the tc pin and the ctap riser
    tx_driver_cmfb_rect metal1 1.0 7.86 5.83 8.09
    tx_driver_cmfb_via 1.2 7.975
    tx_driver_cmfb_rect metal2 0 7.7 1.38 8.25
    tx_driver_cmfb_rect metal1 7.83 7.86 20.6 8.09
    tx_driver_cmfb_via 20.3 7.975

    # Place the loads and the pull-up in one n-well
    tx_driver_cmfb_device xload_d sky130_fd_pr__pfet_01v8_lvt 49.5 8.1 0 w 2 l 0.35 nf 6 viagb 100
    tx_driver_cmfb_device xload_o sky130_fd_pr__pfet_01v8_lvt 55.01 8.1 0 w 2 l 0.35 nf 6 viagb 100
    tx_driver_cmfb_device xpullup sky130_fd_pr__pfet_01v8 60.52 8.1 0 w 4 l 0.15 nf 1 viagb 100

    # Tie the well rings and the sources to vdd
    tx_driver_cmfb_rect metal2 49.3 6.9 $width 8.6
    tx_driver_cmfb_rect metal1 49.79 8.2 62.34 8.56
    tx_driver_cmfb_rect via1 50.0 8.25 62.1 8.51

    # Connect the loads: sources down to vdd, drains up to their own straps
    foreach x0 {50.335 55.845} {
        for {set k 0} {$k <= 6} {incr k} {
            set xc [expr {$x0 + 0.64 * $k}]
            tx_driver_cmfb_column $xc 9.3 11.1
            if {$k % 2} {
                tx_driver_cmfb_rect metal2 [expr {$xc - 0.16}] 9.25 [expr {$xc + 0.16}] 13.0
            } else {
                tx_driver_cmfb_rect metal2 [expr {$xc - 0.16}] 8.0 [expr {$xc + 0.16}] 11.15
            }
        }
    }
    tx_driver_cmfb_rect metal2 50.7 12.6 53.8 13.4
    tx_driver_cmfb_rect metal2 56.2 12.6 59.3 13.4

    # Join the load gates and tie them to the diode drain
    tx_driver_cmfb_rect metal1 50.5 8.76 59.52 8.99
    tx_driver_cmfb_rect metal1 50.5 11.40 59.52 11.63
    tx_driver_cmfb_rect metal1 52.125 11.35 52.385 11.68
    tx_driver_cmfb_rect via1 52.125 11.385 52.385 11.645

    # Connect the pull-up: source low to vdd, drain high to pgate
    tx_driver_cmfb_column 61.355 9.3 11.0
    tx_driver_cmfb_rect metal2 61.195 8.0 61.515 11.05
    tx_driver_cmfb_column 61.795 11.4 13.1
    tx_driver_cmfb_rect metal2 61.635 11.35 61.955 17.6
    tx_driver_cmfb_rect metal1 60.95 8.76 61.9 8.99
    tx_driver_cmfb_rect metal1 61.43 13.40 61.72 16.0

    # Run en, dio and pgate across in met1, under the ctap riser
    tx_driver_cmfb_rect metal1 0.3 15.6 61.72 16.0
    tx_driver_cmfb_rect metal1 9.7 16.4 51.3 16.8
    tx_driver_cmfb_rect metal1 3.3 17.2 $width 17.6
    tx_driver_cmfb_rect metal2 9.75 14.4 10.35 16.8
    tx_driver_cmfb_via 10.05 16.6
    tx_driver_cmfb_rect metal2 3.3 14.4 3.9 17.6
    tx_driver_cmfb_via 3.6 17.4
    tx_driver_cmfb_rect metal2 50.7 12.6 51.3 16.8
    tx_driver_cmfb_via 51.0 16.6
    tx_driver_cmfb_rect metal2 58.7 12.6 59.3 17.6
    tx_driver_cmfb_via 59.0 17.4
    tx_driver_cmfb_via 61.795 17.4

    # Place the Miller capacitor as two mirrored units, bottom-plate contacts outside
    tx_driver_cmfb_device xmiller_1 sky130_fd_pr__cap_mim_m3_1 0 $mim_y 1 w 30 l 30
    tx_driver_cmfb_device xmiller_2 sky130_fd_pr__cap_mim_m3_1 32.86 $mim_y 0 w 30 l 30

    # Join the bottom plates (pgate) and take them down to the pgate line
    tx_driver_cmfb_rect metal3 31.8 $mim_y 32.92 [expr {$mim_y + 30.4}]
    tx_driver_cmfb_rect metal3 45.0 18.6 47.0 20.1
    tx_driver_cmfb_rect via2 45.2 18.8 46.8 19.6
    tx_driver_cmfb_rect metal2 44.9 17.1 47.1 19.8
    tx_driver_cmfb_rect via1 45.1 17.27 46.9 17.53

    # Join the top plates (ctap) and take them down to the ctap riser
    # The met3 landing keeps 1.34 um from the capacitor, as the kit requires of unrelated met3.
    tx_driver_cmfb_rect metal4 31.3 20.395 33.4 30.0
    tx_driver_cmfb_rect metal4 [expr {$centre - 0.6}] 18.0 [expr {$centre + 0.6}] 20.5
    tx_driver_cmfb_rect metal3 [expr {$centre - 0.8}] 17.0 [expr {$centre + 0.8}] 18.8
    tx_driver_cmfb_rect via3 [expr {$centre - 0.45}] 18.1 [expr {$centre + 0.45}] 18.6
    tx_driver_cmfb_rect via2 [expr {$centre - 0.5}] 17.1 [expr {$centre + 0.5}] 17.7

    # Add the en and pgate pins
    tx_driver_cmfb_rect metal2 0 10.0 1.0 10.8
    tx_driver_cmfb_rect via1 0.37 10.1 0.63 10.7
    tx_driver_cmfb_rect metal2 63.6 17.0 $width 17.8
    tx_driver_cmfb_rect via1 63.8 17.27 64.5 17.53

    # Label the ports
    tx_driver_cmfb_port tc metal2 0 7.7 1.0 8.25
    # The top's pad landings span these pins and 1 um beyond: 76 via2 and 76 via3
    # cuts each for the termination's 2.7 mA
    tx_driver_cmfb_port padp metal2 24.8 0 30.8 1.0
    tx_driver_cmfb_port padn metal2 33.92 0 39.92 1.0
    tx_driver_cmfb_port pgate metal2 63.6 17.0 $width 17.8
    tx_driver_cmfb_port en metal2 0 10.0 1.0 10.8
    tx_driver_cmfb_port nbias metal2 0 4.6 1.0 5.15
    tx_driver_cmfb_port vdd metal2 63.6 6.9 $width 8.6
    tx_driver_cmfb_port vss metal2 0 0 1.0 1.5

    # Name the centre tap for the benches' probes, as a net label and no port
    box [expr {$centre - 0.3}]um 14.0um [expr {$centre + 0.3}]um 14.6um
    label ctap FreeSans 0.3 0 0 0 c metal2

    writeall force tx_driver_cmfb {*}[cellname list children tx_driver_cmfb]
}
