# Sample-and-hold

source layout/paint.tcl

set switch_x 3.0
set dummy_x 5.0
set device_y 2.6

# Draw each device once in its own cell, since the generator draws at the origin
proc device {name w l} {
    load $name
    set p [sg13g2::sg13_hv_nmos_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p topc 0
    dict set p botc 1
    dict set p conn_gates 1
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p doports 0
    sg13g2::sg13_hv_nmos_draw $p
}

# Draw the devices
device switch_unit 1 0.45
device dummy_unit 0.6 0.45
capacitor hold_unit 25.8

load sample_hold
units microns
snap internal

place switch_unit $switch_x $device_y
place dummy_unit $dummy_x $device_y

# vss rail and substrate ties under the devices
rect metal1 0.2 0 27.2 0.8
box values 0.6 0.15 12.0 0.4
sg13g2::hvsubconn_draw

# Bring the strobes in below the devices, so that the hold node sees only their gates
# sh reaches the switch gate, and sh_b passes under it to the dummy gate.
rect metal1 0.2 [expr {$device_y - 0.705}] [expr {$switch_x + 0.415}] [expr {$device_y - 0.545}]
rect metal1 0.2 1.1 [expr {$dummy_x + 0.1}] 1.3
rect metal1 [expr {$dummy_x - 0.1}] 1.1 [expr {$dummy_x + 0.1}] [expr {$device_y - 0.4}]

# in to the switch drain
rect metal1 0.2 2.5 [expr {$switch_x - 0.285}] 2.9

# out from the switch source and both dummy terminals to a bar above the devices
foreach {x bottom} [list [expr {$switch_x + 0.415}] [expr {$device_y + 0.5}] \
        [expr {$dummy_x - 0.415}] [expr {$device_y + 0.3}] \
        [expr {$dummy_x + 0.415}] [expr {$device_y + 0.3}]] {
    rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] 3.8
}
rect metal1 [expr {$switch_x + 0.285}] 3.5 8.5 3.8

# Stack out up to a TopMetal1 tab from the top plate, outside the bottom plate
via via1 8.1 3.55 8.3 3.75
rect metal2 7.8 3.4 8.6 4.8
foreach layer {metal3 metal4} {
    rect $layer 7.8 4.0 8.6 4.8
}
via via2 8.0 4.2 8.4 4.6
via via3 8.0 4.2 8.4 4.6
via via4 8.0 4.2 8.4 4.6
rect metal5 7.3 4.0 9.1 6.0
via via5 7.89 5.1 8.51 5.72
rect metal6 7.38 4.7 9.02 8.2

# Hold capacitor, bottom plate on vss
place hold_unit 13.7 20.5

# Strap vss from the rail to a tab below the bottom plate, since no via may land under one
rect metal2 0.2 0 1.8 0.8
rect metal3 0.2 0 1.8 0.8
via via1 0.5 0.2 1.5 0.6
via via2 0.5 0.2 1.5 0.6
via via3 0.5 0.2 1.5 0.6
rect metal4 0.2 0 1.8 6.4
rect metal5 0.2 5.2 1.8 7.4
via via4 0.6 5.4 1.4 6.2

# vdd passes along the foot of the block and reaches no device here
rect metal2 14.0 0 27.2 0.8

# Ports
pin vss metal1 2.0 0 3.0 0.8
pin vdd metal2 14.0 0 27.2 0.8
pin in metal1 0.2 2.5 0.7 2.9
pin sh metal1 0.2 [expr {$device_y - 0.705}] 0.7 [expr {$device_y - 0.545}]
pin sh_b metal1 0.2 1.1 0.7 1.3
pin out metal2 7.8 3.4 8.6 4.0

# Write the layout
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write sample_hold.gds
cd ../..
drc check
drc catchup
puts "magic drc: [drc listall count total]"
quit -noprompt
