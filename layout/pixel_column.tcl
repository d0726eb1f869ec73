# Pixel column core

source layout/paint.tcl

set pitch 10.0
set width 44.3
set rows 20

# Draw each device once in its own cell, since the generator draws at the origin
proc device {name w l nf topc botc viasrc viadrn} {
    load $name
    set p [sg13g2::sg13_hv_nmos_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc $topc
    dict set p botc $botc
    dict set p conn_gates 1
    dict set p viasrc $viasrc
    dict set p viadrn $viadrn
    dict set p viagate 0
    dict set p doports 0
    sg13g2::sg13_hv_nmos_draw $p
}

# Draw the rail, ties, load, calibration switch and shields that every row has
proc row_base {y0 gate_line} {
    global width

    # vss rail and substrate ties
    rect metal1 0 $y0 $width [expr {$y0 + 0.8}]
    box values 1.6 [expr {$y0 + 0.15}] 43.5 [expr {$y0 + 0.4}]
    sg13g2::hvsubconn_draw
    via via1 2.0 [expr {$y0 + 0.5}] 19.8 [expr {$y0 + 0.75}]
    via via1 23.2 [expr {$y0 + 0.5}] 38.5 [expr {$y0 + 0.75}]

    # vss Metal2 over the rail and the pd bar
    rect metal2 1.6 $y0 38.9 [expr {$y0 + 1.45}]

    # load, 28 fingers of 5 um, gate and drain on vdd
    place pixel_load 16.27 [expr {$y0 + 4.4}]
    for {set k 1} {$k < 28} {incr k 2} {
        set x [expr {3.95 + 0.88 * $k}]
        rect metal1 [expr {$x - 0.13}] [expr {$y0 + 1.3}] [expr {$x + 0.13}] [expr {$y0 + 1.95}]
    }
    rect metal1 3.95 [expr {$y0 + 6.945}] 28.59 [expr {$y0 + 7.4}]
    via via1 4.5 [expr {$y0 + 7.0}] 28.0 [expr {$y0 + 7.3}]

    # pd bar under the shield
    rect metal1 2.91 [expr {$y0 + 1.1}] 28.6 [expr {$y0 + 1.4}]

    # calibration switch, calline on the left, pd on the right
    place pixel_switch 2.6 [expr {$y0 + 1.3}]
    rect metal1 0.3 [expr {$y0 + 1.1}] 2.29 [expr {$y0 + 1.385}]
    via via1 0.45 [expr {$y0 + 1.1}] 1.15 [expr {$y0 + 1.385}]
    rect metal1 2.35 [expr {$y0 + 1.595}] 2.85 [expr {$y0 + 2.35}]
    via via1 2.45 [expr {$y0 + 1.95}] 2.75 [expr {$y0 + 2.25}]
    rect metal2 2.4 [expr {$y0 + 1.9}] 2.8 [expr {$y0 + 9.45}]
    via via2 2.45 [expr {$y0 + 8.95}] 2.75 [expr {$y0 + 9.35}]
    rect metal3 0 [expr {$y0 + 8.9}] $width [expr {$y0 + 9.4}]
    if {$gate_line ne "" && $gate_line ne "vdd"} {
        pin $gate_line metal3 0 [expr {$y0 + 8.9}] 0.5 [expr {$y0 + 9.4}]
    }

    # vdd Metal2 over the load, the follower and the row lines
    rect metal2 3.3 [expr {$y0 + 1.7}] 33.3 [expr {$y0 + 9.6}]

    # Land the straps between the drain vias, because a via2 on a via1 is a stack that
    # the generator's drain stripes already use.
    foreach x {8.35 10.11} {
        via via2 [expr {$x - 0.15}] [expr {$y0 + 3.0}] [expr {$x + 0.15}] [expr {$y0 + 6.0}]
    }
    rect metal3 8.0 [expr {$y0 + 2.9}] 11.0 [expr {$y0 + 6.1}]
    via via3 9.05 [expr {$y0 + 3.0}] 9.45 [expr {$y0 + 6.0}]
    via via2 20.3 [expr {$y0 + 0.95}] 22.7 [expr {$y0 + 1.3}]
    rect metal3 20.0 [expr {$y0 + 0.1}] 23.0 [expr {$y0 + 1.4}]
    via via3 20.3 [expr {$y0 + 0.2}] 22.7 [expr {$y0 + 0.6}]
}

# Draw a pixel: follower, sink and select switch beside the load
proc pixel {y0 cal sel pd instance} {
    global width
    row_base $y0 $cal

    # pd to the follower gate
    rect metal1 28.5 [expr {$y0 + 1.1}] 32.3 [expr {$y0 + 1.4}]
    rect metal1 29.9 [expr {$y0 + 1.1}] 32.3 [expr {$y0 + 1.955}]
    if {[string match xpix* $instance]} {
        pin $pd metal1 15.0 [expr {$y0 + 1.1}] 15.4 [expr {$y0 + 1.4}]
    } else {
        name $pd metal1 15.0 [expr {$y0 + 1.1}] 15.4 [expr {$y0 + 1.4}]
    }

    # follower, 2 fingers of 2 um, drains on vdd
    place pixel_follower 31.13 [expr {$y0 + 3.0}]

    # sink, gate on vbn, source on vss
    place pixel_sink 35.94 [expr {$y0 + 3.0}]
    rect metal2 37.93 [expr {$y0 + 1.4}] 38.33 [expr {$y0 + 4.1}]
    rect metal1 36.0 [expr {$y0 + 1.1}] 40.3 [expr {$y0 + 1.955}]
    if {$sel eq ""} {
        rect metal1 36.2 [expr {$y0 + 0.5}] 36.8 [expr {$y0 + 1.2}]
    } else {
        via via1 39.55 [expr {$y0 + 1.2}] 40.15 [expr {$y0 + 1.85}]
    }

    # src from follower and sink to the select switch
    rect metal1 31.0 [expr {$y0 + 4.0}] 31.26 [expr {$y0 + 4.8}]
    rect metal1 33.62 [expr {$y0 + 4.0}] 33.88 [expr {$y0 + 4.8}]
    rect metal1 31.0 [expr {$y0 + 4.5}] 41.28 [expr {$y0 + 4.8}]
    name ${instance}_src metal1 36.5 [expr {$y0 + 4.5}] 36.9 [expr {$y0 + 4.8}]

    # select switch onto col
    place pixel_select 41.565 [expr {$y0 + 4.8}]
    rect metal1 41.85 [expr {$y0 + 4.4}] 43.6 [expr {$y0 + 4.9}]
    via via1 42.95 [expr {$y0 + 4.45}] 43.45 [expr {$y0 + 4.85}]
    rect metal1 41.315 [expr {$y0 + 5.345}] 41.815 [expr {$y0 + 6.2}]
    via via1 41.415 [expr {$y0 + 5.8}] 41.715 [expr {$y0 + 6.1}]
    rect metal2 41.315 [expr {$y0 + 5.75}] 41.815 [expr {$y0 + 8.35}]
    via via2 41.415 [expr {$y0 + 7.9}] 41.715 [expr {$y0 + 8.2}]
    rect metal3 0 [expr {$y0 + 7.8}] $width [expr {$y0 + 8.3}]

    # Tie a dummy's row lines to the vss strap
    if {$sel eq ""} {
        via via3 20.5 [expr {$y0 + 7.85}] 22.5 [expr {$y0 + 8.25}]
        via via3 20.5 [expr {$y0 + 8.95}] 22.5 [expr {$y0 + 9.35}]
    } else {
        pin $sel metal3 0 [expr {$y0 + 7.8}] 0.5 [expr {$y0 + 8.3}]
    }
}

# Draw the devices
device pixel_load 5 0.5 28 1 0 0 100
device pixel_switch 0.5 0.5 1 1 0 0 0
device pixel_follower 2 1 2 0 1 0 100
device pixel_sink 2 4 1 0 1 100 0
device pixel_select 1 0.45 1 1 0 0 0

load pixel_column
units microns
snap internal

# Place the reference rows at the foot, then the dummies around sixteen pixels
pixel 0 vdd ref_sel1 ref1 xref1
pixel $pitch park ref_sel0 ref100 xref100
pixel [expr {$pitch * 2}] "" "" pd_dummy_bottom xdummy_bottom
for {set i 0} {$i < 16} {incr i} {
    pixel [expr {$pitch * ($i + 3)}] cal$i sel$i pd$i xpix$i
}
pixel [expr {$pitch * 19}] "" "" pd_dummy_top xdummy_top

# Tie the 1 nA reference row's switch gate to the vdd strap
via via3 8.5 8.95 10.5 9.35

# Run the column lines and the supply straps
# The 1 nA reference row's switch has a line of its own below calline. It stops short of the
# row lines, because 0.1 fF from ref_sel1 lifted it 47 mV at select and held the 1 nA row 3 mV
# off at the hold.
set top [expr {$pitch * $rows}]
rect metal2 0.3 0 1.3 2.0
rect metal2 0.3 $pitch 1.3 $top
rect metal2 39.4 0 40.3 $top
rect metal2 42.8 0 43.8 $top
rect metal4 8.0 0 11.0 $top
rect metal4 20.0 0 23.0 $top

pin ref_line metal2 0.3 0 1.3 0.5
pin calline metal2 0.3 $pitch 1.3 [expr {$pitch + 0.5}]
pin vbn metal2 39.4 0 40.3 0.5
pin col metal2 42.8 0 43.8 0.5
pin vdd metal4 8.0 0 11.0 0.5
pin vss metal4 20.0 0 23.0 0.5

# Write the layout
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write pixel_column.gds
cd ../..
drc check
drc catchup
puts "magic drc: [drc listall count total]"
quit -noprompt
