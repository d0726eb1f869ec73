# Column load bias

source layout/paint.tcl

set pitch 5.6
set nmos_y 3.0
set pmos_y 9.6

# Draw each device once in its own cell, since the generator draws at the origin
proc device {name kind w l topc botc} {
    load $name
    set p [sg13g2::${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p topc $topc
    dict set p botc $botc
    dict set p conn_gates 1
    dict set p viasrc 100
    dict set p viadrn 0
    dict set p viagate 0
    dict set p doports 0
    sg13g2::${kind}_draw $p
}

# Draw an nwell tap strip like the kit's substrate tap
proc ntap {x1 y1 x2 y2} {
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect hvnsc $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# Run a drain stub on Metal1 from the device up or down to a Metal2 track
proc stub {x y_device y_track} {
    set low [expr {min($y_device, $y_track - 0.15)}]
    set high [expr {max($y_device, $y_track + 0.15)}]
    rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    via via1 [expr {$x - 0.1}] [expr {$y_track - 0.1}] [expr {$x + 0.1}] [expr {$y_track + 0.1}]
}

# Bring a top plate down to a Metal2 riser that ends at x y
proc plate_drop {x y} {
    rect metal5 [expr {$x - 0.9}] [expr {$y - 0.8}] [expr {$x + 0.9}] [expr {$y + 1.2}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.4}] [expr {$y - 0.8}] [expr {$x + 0.4}] $y
    }
    via via2 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y - 0.2}]
    via via3 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y - 0.2}]
    via via4 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y - 0.2}]
    via via5 [expr {$x - 0.31}] [expr {$y + 0.2}] [expr {$x + 0.31}] [expr {$y + 0.82}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.4}] [expr {$x + 0.82}] [expr {$y + 3.4}]
}

# Draw the devices
device nmos_unit sg13_hv_nmos 2 4 0 1
device pmos_unit sg13_hv_pmos 4 4 1 0
capacitor cap_unit 20

load colload
units microns
snap internal

# Place the nMOS row of pixel-sink units, all drains on the left
# The order from the left is dummy, vbn, three sinks, diode, copy, two sinks and dummy. The
# diode sits at the centre of the ibias group, and the sinks' centroid is 0.2 pitch from it.
set nmos_order {dummy vbn sink sink sink diode copy sink sink dummy}
set nmos_x {}
for {set k 0} {$k < 10} {incr k} {
    lappend nmos_x [expr {3.0 + $pitch * $k}]
}
foreach role $nmos_order x $nmos_x {
    place nmos_unit $x $nmos_y
}

# vss rail and substrate ties
rect metal1 0.2 0 56.6 0.8
box values 0.8 0.15 56.0 0.4
sg13g2::hvsubconn_draw
via via1 0.9 0.5 55.9 0.75
rect metal2 0.2 0 56.6 1.2

# Sources down to the rail on Metal2
set gate_y [expr {$nmos_y - 1.205}]
set top_contact [expr {$nmos_y + 1.0}]
foreach x $nmos_x {
    rect metal2 [expr {$x + 2.09}] 1.0 [expr {$x + 2.29}] [expr {$nmos_y - 0.8}]
}

# ibias gate bus from the first sink to the last
rect metal1 [expr {[lindex $nmos_x 2] - 2.19}] $gate_y [expr {[lindex $nmos_x 8] + 2.19}] [expr {$gate_y + 0.16}]

# Tie each diode's drain to its gate, and each dummy's drain, gate and source to the rail
foreach role $nmos_order x $nmos_x {
    set drain [expr {$x - 2.19}]
    if {$role eq "diode" || $role eq "vbn"} {
        rect metal1 [expr {$drain - 0.13}] $gate_y [expr {$drain + 0.13}] [expr {$nmos_y - 0.8}]
    } elseif {$role eq "dummy"} {
        foreach terminal [list $drain [expr {$x + 2.19}]] {
            rect metal1 [expr {$terminal - 0.13}] 0.4 [expr {$terminal + 0.13}] [expr {$nmos_y - 0.8}]
        }
    }
}

# Drain tracks on Metal2 between the rows
set track(ibuf) 4.65
set track(ibias) 5.25
set track(ref) 5.85
set track(vbn) 6.45
proc track {net x1 x2} {
    global track
    rect metal2 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
}
track ibuf 11.8 56.6
track ibias 3.7 29.0
track ref 25.8 34.6
track vbn 6.2 51.8

# nMOS drains up to their tracks
array set drain_net {vbn vbn sink ibuf diode ibias copy ref}
foreach role $nmos_order x $nmos_x {
    if {$role ne "dummy"} {
        stub [expr {$x - 2.19}] $top_contact $track($drain_net($role))
    }
}

# Place the 1:3 pMOS mirror between dummies, half a pitch over so that the drain stubs interleave
set pmos_order {dummy source diode source source dummy}
set pmos_x {}
for {set j 0} {$j < 6} {incr j} {
    lappend pmos_x [expr {17.0 + $pitch * $j}]
}
foreach role $pmos_order x $pmos_x {
    place pmos_unit $x $pmos_y
}
rect nwell 14.04 6.885 47.96 13.6

# vdd rail and nwell ties
set rail_y 12.45
rect metal1 14.3 $rail_y 47.7 13.25
ntap 15.0 12.6 47.0 12.85
via via1 15.0 12.95 47.0 13.2
rect metal2 14.3 12.3 47.7 13.6

# Sources up to the rail on Metal2
foreach x $pmos_x {
    rect metal2 [expr {$x + 2.09}] [expr {$pmos_y + 1.8}] [expr {$x + 2.29}] 12.4
}

# ref gate bus over the four mirror devices
set pgate_y [expr {$pmos_y + 2.045}]
rect metal1 [expr {[lindex $pmos_x 1] - 2.19}] $pgate_y [expr {[lindex $pmos_x 4] + 2.19}] [expr {$pgate_y + 0.16}]

# Tie the diode's drain to the gate bus, and each dummy to the rail
set pmos_contact [expr {$pmos_y - 2.0}]
foreach role $pmos_order x $pmos_x {
    set drain [expr {$x - 2.19}]
    if {$role eq "diode"} {
        rect metal1 [expr {$drain - 0.13}] [expr {$pmos_y + 1.8}] [expr {$drain + 0.13}] [expr {$pgate_y + 0.16}]
    } elseif {$role eq "dummy"} {
        foreach terminal [list $drain [expr {$x + 2.19}]] {
            rect metal1 [expr {$terminal - 0.13}] [expr {$pmos_y + 1.8}] [expr {$terminal + 0.13}] 12.6
        }
    }
}

# pMOS drains down to their tracks
array set pdrain_net {source vbn diode ref}
foreach role $pmos_order x $pmos_x {
    if {$role ne "dummy"} {
        stub [expr {$x - 2.19}] $pmos_contact $track($pdrain_net($role))
    }
}

# Place four 20 um capacitor units on ibias at the left and four on vbn at the right
set cap_pitch 21.8
set cap_x0 10.6
set cap_y0 27.6
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 2} {incr row} {
        place cap_unit [expr {$cap_x0 + $cap_pitch * $column}] [expr {$cap_y0 + $cap_pitch * $row}]
    }
}

# Join the bottom plates on Metal5 across every gap
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$cap_x0 + $cap_pitch * $column}]
    rect metal5 [expr {$x - 1.0}] 38.0 [expr {$x + 1.0}] 39.0
    if {$column < 3} {
        foreach y [list $cap_y0 [expr {$cap_y0 + $cap_pitch}]] {
            rect metal5 [expr {$x + 10.4}] [expr {$y - 1.0}] [expr {$x + 11.4}] [expr {$y + 1.0}]
        }
    }
}

# Join the top plates of each group on TopMetal1
foreach first {0 2} {
    set x [expr {$cap_x0 + $cap_pitch * $first}]
    foreach y [list $cap_y0 [expr {$cap_y0 + $cap_pitch}]] {
        rect metal6 [expr {$x + 9.6}] [expr {$y - 1.0}] [expr {$x + 12.2}] [expr {$y + 1.0}]
    }
    foreach column [list $first [expr {$first + 1}]] {
        set x [expr {$cap_x0 + $cap_pitch * $column}]
        rect metal6 [expr {$x - 1.0}] 37.2 [expr {$x + 1.0}] 39.8
    }
}

# Run the ibias and vbn risers up to the plates
rect metal2 3.7 [expr {$track(ibias) - 0.15}] 4.3 14.8
plate_drop 4.0 14.8
rect metal2 51.2 [expr {$track(vbn) - 0.15}] 51.8 14.8
plate_drop 51.5 14.8

# Strap vss from the rail to a tab below the bottom plates, since no via may land under one
rect metal4 0.2 0.1 1.8 16.6
rect metal3 0.2 0.1 1.8 1.1
via via2 0.6 0.3 1.4 0.9
via via3 0.6 0.3 1.4 0.9
rect metal5 0.2 15.4 1.8 17.2
via via4 0.6 15.6 1.4 16.4

# Ports
pin vss metal2 0.2 0 1.2 0.5
pin vdd metal2 14.3 13.1 15.3 13.6
pin ibias metal2 3.7 8.0 4.3 8.5
pin vbn metal2 51.2 8.0 51.8 8.5
pin ibuf metal2 55.6 4.5 56.6 4.8
name ref metal2 30.0 5.7 30.4 6.0

# Write the layout
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write colload.gds
cd ../..
drc check
drc catchup
puts "magic drc: [drc listall count total]"
quit -noprompt
