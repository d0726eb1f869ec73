# Miller amplifier

source layout/paint.tcl

# Draw each device once in its own cell, since the generator draws at the origin
proc device {name kind w l nf} {
    load $name
    set p [sg13g2::${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc 1
    dict set p botc 0
    dict set p conn_gates 1
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p doports 0
    sg13g2::${kind}_draw $p
}

# Tie a diffusion stripe at x to a horizontal line, one via1 at y
proc tap_stripe {x y} {
    via via1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# Join a stripe at x to metal1 from y1 to y2
proc extend {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Tie the nwell to vdd along the box, as the kit's substrate tie does the substrate
proc well_tie {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint hvnsc
    box grow c 0.07
    paint hvnsd
    box values $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        box grow e 0.05
        box grow w 0.05
    } else {
        box grow n 0.05
        box grow s 0.05
    }
    paint metal1
}

# Drop from metal3 to metal1 at x y, with a metal2 pad large enough for its minimum area
proc drop {x y} {
    via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Draw the devices
units microns
device nmos_unit sg13_hv_nmos 2 2 1
device nmos_mirror sg13_hv_nmos 2 2 4
device nmos_second sg13_hv_nmos 2 2 8
device pmos_unit sg13_hv_pmos 4 1 1
device pmos_tail sg13_hv_pmos 4 1 15
device pmos_bias sg13_hv_pmos 4 1 5
device pmos_load sg13_hv_pmos 4 1 30
device pmos_pair sg13_hv_pmos 20 0.5 1

# Draw a 25 um capacitor unit and the nulling resistor
load cap_unit
set p [sg13g2::cap_cmim_defaults]
dict set p w 25
dict set p l 25
sg13g2::cap_cmim_draw $p

# Magic writes no EXTBlock over an rppd, so the resistor cell carries it as a mask hint
# that covers the poly with the 0.18 um enclosure of rule Rppd.d. The hint is read in
# the current units, here microns.
load null_resistor
set p [sg13g2::rppd_defaults]
dict set p w 1
dict set p l 24
dict set p bar 0
sg13g2::rppd_draw $p
property MASKHINTS_EXTBLOCK "-0.68 -12.61 0.68 12.61"

load miller_amp
snap internal

# Mirror, second stage and their dummies, vss rail below
set mirror 8.19
set second 26.65
foreach x {1.34 15.04 38.26} {
    place nmos_unit $x 0
    extend [expr {$x - 1.19}] -1.95 1.205
    extend [expr {$x + 1.19}] -1.95 1.205
}
place nmos_mirror $mirror 0
place nmos_second $second 0
rect metal1 -0.4 -2.6 40.2 -1.9
box values -0.2 -2.4 40.0 -2.15
sg13g2::hvsubconn_draw

# mirror: diode drains at the ends tied to the gates, first drain in the middle
rect metal1 3.3 1.045 13.08 1.445
extend 3.43 0.8 1.1
extend 12.95 0.8 1.1
extend 5.81 -1.95 0
extend 10.57 -1.95 0
tap_stripe 8.19 0.2

# second stage: sources to vss, drains onto the out line
rect metal1 17.13 1.045 36.17 1.445
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {$second + ($i - 4) * 2.38}]
    if {$i % 2 == 0} {
        extend $x -1.95 0
    } else {
        tap_stripe $x -0.55
    }
}
rect metal2 19.3 -0.55 34.7 -0.25

# first line to the second stage gate
rect metal2 7.9 0.15 30.0 0.55
foreach x {22.65 27.45} {
    rect metal2 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] 1.445
    tap_stripe $x 1.1
}

# diode jog from the mirror gate to its track
rect metal2 11.8 1.05 14.3 1.45
tap_stripe 12.05 1.1

# Current sources in one row, sources to the vdd rail below
set yp 6.5
set tail 12.78
set bias 27.48
set load 52.53
foreach x {0.84 74.82} {
    place pmos_unit $x $yp
    extend [expr {$x - 0.69}] [expr {$yp - 2.9}] [expr {$yp + 2.205}]
    extend [expr {$x + 0.69}] [expr {$yp - 2.9}] [expr {$yp + 2.205}]
}
place pmos_tail $tail $yp
place pmos_bias $bias $yp
place pmos_load $load $yp
rect metal1 -0.4 [expr {$yp - 3.5}] 82.9 [expr {$yp - 2.85}]
well_tie -0.2 [expr {$yp - 3.3}] 76.0 [expr {$yp - 3.05}]
rect nwell -0.95 [expr {$yp - 4.1}] 76.9 [expr {$yp - 2.0}]

# Drains onto one line for each device: tail, ibuf and out
set drain [expr {$yp - 0.55}]
foreach {center fingers} [list $tail 15 $bias 5 $load 30] {
    set left [expr {$center - $fingers * 0.69}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$left + $i * 1.38}]
        if {$i % 2 == 0} {
            extend $x [expr {$yp - 2.9}] $yp
        } else {
            tap_stripe $x $drain
        }
    }
    rect metal2 [expr {$left + 1.18}] $drain [expr {$left + $fingers * 1.38 + 0.2}] [expr {$drain + 0.3}]
}

# Gates on one ibuf bar, fed from the bias drains
set gate [expr {$yp + 2.045}]
rect metal1 2.43 $gate 73.23 [expr {$gate + 0.4}]
rect metal2 28.02 $drain 28.32 [expr {$gate + 0.4}]
tap_stripe 28.17 [expr {$gate + 0.05}]
puts "miller_amp: placed the mirror, second stage and current sources"

# Input pair as a cross-coupled quad, dummies at the row ends, one orientation for every unit
set pair_x 2.4
set pair_pitch 1.78
set tap_left 0.6
set tap_right 12.6
set rows {{20.0 {dummy a b b a dummy}} {42.5 {dummy b a a b dummy}}}
rect nwell -0.3 8.9 13.7 55.4
well_tie $tap_left 10.0 [expr {$tap_left + 0.25}] 53.0
well_tie $tap_right 10.0 [expr {$tap_right + 0.25}] 53.0
rect metal1 $tap_left 54.6 [expr {$tap_right + 0.3}] 55.0
rect metal1 $tap_left 52.9 [expr {$tap_left + 0.3}] 55.0
rect metal1 $tap_right 52.9 [expr {$tap_right + 0.3}] 55.0
# Join the left well tie to the vdd dummy at the foot of the current source row
rect metal1 0.02 8.2 0.97 10.0
foreach row $rows {
    lassign $row y pattern
    set inp_y [expr {$y + 10.45}]
    set inn_y [expr {$y + 11.15}]

    # source, drain and gate lines across the row
    rect metal2 1.5 [expr {$y - 8.0}] 15.8 [expr {$y - 7.6}]
    rect metal2 1.5 [expr {$y - 1.0}] 17.3 [expr {$y - 0.6}]
    rect metal2 1.5 [expr {$y + 6.0}] 14.3 [expr {$y + 6.4}]
    rect metal2 -2.3 $inp_y 10.0 [expr {$inp_y + 0.4}]
    rect metal2 -1.3 $inn_y 10.0 [expr {$inn_y + 0.4}]
    via via2 -2.15 [expr {$inp_y + 0.05}] -1.85 [expr {$inp_y + 0.35}]
    via via2 -1.15 [expr {$inn_y + 0.05}] -0.85 [expr {$inn_y + 0.35}]

    set i 0
    foreach unit $pattern {
        set x [expr {$pair_x + $i * $pair_pitch}]
        place pmos_pair $x $y
        set source_x [expr {$x - 0.44}]
        set drain_x [expr {$x + 0.44}]
        switch $unit {
            dummy {
                # tie gate and both stripes to the well tie beside the row
                extend $source_x [expr {$y + 9.8}] [expr {$y + 10.205}]
                if {$i == 0} {
                    rect metal1 $tap_left [expr {$y - 10.35}] [expr {$x + 0.57}] [expr {$y - 9.95}]
                } else {
                    rect metal1 [expr {$x - 0.57}] [expr {$y - 10.35}] [expr {$tap_right + 0.3}] [expr {$y - 9.95}]
                }
            }
            a {
                tap_stripe $source_x [expr {$y - 7.95}]
                tap_stripe $drain_x [expr {$y - 0.95}]
                rect metal1 [expr {$x - 0.15}] [expr {$y + 10.045}] [expr {$x + 0.15}] [expr {$inp_y + 0.4}]
                tap_stripe $x [expr {$inp_y + 0.05}]
            }
            b {
                tap_stripe $source_x [expr {$y - 7.95}]
                tap_stripe $drain_x [expr {$y + 6.05}]
                rect metal1 [expr {$x - 0.15}] [expr {$y + 10.045}] [expr {$x + 0.15}] [expr {$inn_y + 0.4}]
                tap_stripe $x [expr {$inn_y + 0.05}]
            }
        }
        incr i
    }

    # land the lines on their tracks
    via via2 15.35 [expr {$y - 7.95}] 15.65 [expr {$y - 7.65}]
    via via2 16.85 [expr {$y - 0.95}] 17.15 [expr {$y - 0.65}]
    via via2 13.85 [expr {$y + 6.05}] 14.15 [expr {$y + 6.35}]
}
puts "miller_amp: placed the input quad"

# Tracks for the pair's nets down to the rows
rect metal3 -2.2 30.45 -1.8 53.35
rect metal3 -1.2 31.15 -0.8 54.05
rect metal3 13.8 1.05 14.2 48.9
rect metal3 15.3 5.9 15.7 34.9
rect metal3 16.8 0.15 17.2 41.9
via via2 13.85 1.1 14.15 1.4
via via2 15.35 5.95 15.65 6.25
via via2 16.85 0.2 17.15 0.5

# Nulling resistor, first at the foot, comp at the head, ring on vss
set resistor_x 21.0
set resistor_y 27.5
place null_resistor $resistor_x $resistor_y
rect metal2 16.7 15.075 21.43 15.445
via via2 16.85 15.11 17.15 15.41
rect metal1 22.0 14.3 23.3 14.9
drop 23.0 14.6
rect metal3 22.8 -2.6 23.2 14.9
drop 23.0 -2.3

# comp up to the top plates of the Miller capacitor
rect metal2 20.5 39.555 21.5 41.0
via via2 20.7 40.2 21.3 40.8
via via3 20.7 40.2 21.3 40.8
via via4 20.7 40.2 21.3 40.8
rect metal5 20.2 39.7 21.8 41.3
via via5 20.6 40.1 21.4 40.9
rect metal6 20.0 39.5 25.5 41.5

# Capacitors: Miller on the left with out on its bottom plate, filter on the right with vdd
foreach {left} {24.0 78.4} {
    foreach dx {13.1 39.3} {
        foreach dy {13.1 39.3} {
            place cap_unit [expr {$left + $dx}] [expr {11.0 + $dy}]
        }
    }
    rect metal6 [expr {$left + 0.8}] 11.8 [expr {$left + 51.6}] 62.6
}

# out from the Miller bottom plate down to both drains
rect metal5 34.0 9.8 35.0 11.1
via via4 34.2 10.1 34.8 10.7
via via3 34.2 10.1 34.8 10.7
rect metal3 34.3 -0.6 34.7 10.75
via via2 34.35 5.95 34.65 6.25
via via2 34.35 -0.55 34.65 -0.25

# ibuf from the gate bar to the filter's top plate
rect metal2 72.4 8.5 80.7 9.0
tap_stripe 72.55 8.6
via via2 80.0 8.45 80.6 9.05
via via3 80.0 8.45 80.6 9.05
via via4 80.0 8.45 80.6 9.05
rect metal5 79.5 7.95 81.1 9.55
via via5 79.9 8.35 80.7 9.15
rect metal6 79.2 7.9 81.4 12.0

# vdd from the filter's bottom plate down to the rail
rect metal5 81.7 9.8 82.9 11.1
via via4 82.0 10.1 82.6 10.7
via via3 82.0 10.1 82.6 10.7
rect metal3 82.1 3.0 82.5 10.75
drop 82.3 3.3

puts "miller_amp: placed the capacitors and the nulling resistor"

# Ports and inner nets
pin inp metal3 -2.2 52.8 -1.8 53.3
pin inn metal3 -1.2 53.5 -0.8 54.0
pin out metal3 34.3 -0.6 34.7 -0.1
pin ibuf metal2 78.0 8.5 78.5 9.0
pin vdd metal3 82.1 3.0 82.5 3.5
pin vss metal3 22.8 -2.6 23.2 -2.1
name tail metal3 15.3 20.0 15.7 20.5
name first metal3 16.8 20.0 17.2 20.5
name diode metal3 13.8 20.0 14.2 20.5
name comp metal2 20.5 40.5 21.5 41.0

# Write the layout
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write miller_amp.gds
cd ../..
drc check
drc catchup
puts "magic drc: [drc listall count total]"
quit -noprompt
