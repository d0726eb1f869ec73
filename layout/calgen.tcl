# Calibration current generator

source layout/paint.tcl

# Draw each device once in its own cell, since the generator draws at the origin
proc device {name kind w l nf topc botc viasrc viadrn} {
    load $name
    set p [sg13g2::sg13_hv_${kind}_defaults]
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
    sg13g2::sg13_hv_${kind}_draw $p
}

# Substrate or well tie, a row of contacts over the box
proc tap {kind x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    if {$kind eq "p"} {
        sg13g2::hvsubconn_draw
        return
    }
    paint hvnsc
    box grow c 0.07
    paint hvnsd
    box values $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {box grow e 0.05; box grow w 0.05} else {box grow n 0.05; box grow s 0.05}
    paint metal1
}

# Guard ring of ties centred on the box edges
# The kit's own ring is too narrow for the thick-oxide marker's minimum width (TGO.f), so the
# ring is drawn as four ties 0.3 um wide.
proc guard {kind x1 y1 x2 y2} {
    tap $kind [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    tap $kind [expr {$x1 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    tap $kind [expr {$x1 - 0.15}] [expr {$y1 + 0.15}] [expr {$x1 + 0.15}] [expr {$y2 - 0.15}]
    tap $kind [expr {$x2 - 0.15}] [expr {$y1 + 0.15}] [expr {$x2 + 0.15}] [expr {$y2 - 0.15}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    }
}

# Mirror arrays
# Each row is a mirror unit whose drain diffusion is the source of its cascode unit, so the
# node between them is one shared contact stripe. The mirror has its gate contact below and
# the cascode above, because two contact heads side by side would short.
proc mirror {key kind x0 l1 l2 w y0 pitch bus {split 1000} {gap 0}} {
    global mirrors
    dict set mirrors($key) x0 $x0
    dict set mirrors($key) l1 $l1
    dict set mirrors($key) l2 $l2
    dict set mirrors($key) w $w
    dict set mirrors($key) y0 $y0
    dict set mirrors($key) pitch $pitch
    dict set mirrors($key) bus $bus
    dict set mirrors($key) split $split
    dict set mirrors($key) gap $gap
    dict set mirrors($key) cascode [expr {$x0 + $l1 / 2.0 + 0.38 + $l2 / 2.0}]
    device calgen_${key}_mirror $kind $w $l1 1 0 1 0 0
    device calgen_${key}_cascode $kind $w $l2 1 1 0 0 0
}

proc get {key field} {
    global mirrors
    return [dict get $mirrors($key) $field]
}

# Rows above split move up by gap
proc origin {key row} {
    set y [expr {[get $key y0] + [get $key pitch] * $row}]
    if {$row > [get $key split]} {set y [expr {$y + [get $key gap]}]}
    return $y
}

proc centre {key row} {
    return [expr {[origin $key $row] + 0.095}]
}

# Stripe centres: left (mirror source), mid (shared node) and right (cascode drain)
proc stripe {key which} {
    switch $which {
        left {return [expr {[get $key x0] - [get $key l1] / 2.0 - 0.19}]}
        mid {return [expr {[get $key x0] + [get $key l1] / 2.0 + 0.19}]}
        right {return [expr {[get $key cascode] + [get $key l2] / 2.0 + 0.19}]}
    }
}

proc unit_row {key row {unit ""} {shift 0} {cascode 1}} {
    set y [origin $key $row]
    if {$unit eq ""} {set unit calgen_${key}_mirror}
    place $unit [expr {[get $key x0] + $shift}] $y
    if {$cascode} {
        place calgen_${key}_cascode [get $key cascode] [expr {$y + 0.19}]
    }
}

# Join a stripe to the gate contact below or above it
proc bridge {key row which direction} {
    set x [stripe $key $which]
    set yc [centre $key $row]
    set half [expr {[get $key w] / 2.0}]
    if {$direction eq "down"} {
        rect metal1 [expr {$x - 0.13}] [expr {$yc - $half - 0.30}] [expr {$x + 0.13}] [expr {$yc - $half + 0.10}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$yc + $half - 0.10}] [expr {$x + 0.13}] [expr {$yc + $half + 0.30}]
    }
}

proc stripe_via {key row which {band full}} {
    set x [stripe $key $which]
    set yc [centre $key $row]
    set half [expr {[get $key w] / 2.0}]
    switch $band {
        full {set y1 [expr {$yc - $half + 0.25}]; set y2 [expr {$yc + $half - 0.25}]}
        lower {set y1 [expr {$yc - $half + 0.30}]; set y2 [expr {$yc - $half + 1.10}]}
        upper {set y1 [expr {$yc + $half - 1.10}]; set y2 [expr {$yc + $half - 0.30}]}
    }
    via via1 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
}

# Via1 above a cascode gate contact, on a widened patch of its Metal1
proc gate_via {key row x} {
    set top [expr {[centre $key $row] + [get $key w] / 2.0 + 0.30}]
    rect metal1 [expr {$x - 0.25}] [expr {$top - 0.16}] [expr {$x + 0.25}] [expr {$top + 0.30}]
    via via1 [expr {$x - 0.20}] [expr {$top + 0.05}] [expr {$x + 0.20}] [expr {$top + 0.27}]
}

# Strap a mirror unit's gate contact to the gate bus on the left
proc strap {key row} {
    set yc [centre $key $row]
    set half [expr {[get $key w] / 2.0}]
    rect metal1 [get $key bus] [expr {$yc - $half - 0.30}] [expr {[get $key x0] - [get $key l1] / 2.0}] [expr {$yc - $half - 0.14}]
}

proc gate_bus {key first last} {
    set half [expr {[get $key w] / 2.0}]
    set x [get $key bus]
    rect metal1 $x [expr {[centre $key $first] - $half - 0.30}] [expr {$x + 0.3}] [expr {[centre $key $last] - $half - 0.14}]
}

# Tie every terminal of a dummy row to the rail
proc dummy_row {key row} {
    unit_row $key $row
    bridge $key $row left down
    bridge $key $row mid down
    bridge $key $row mid up
    bridge $key $row right up
    stripe_via $key $row left
}

proc diode_row {key row} {
    unit_row $key $row
    strap $key $row
    bridge $key $row mid down
    bridge $key $row right up
    stripe_via $key $row left
}

# Source rail in Metal2 over the left stripes, tied to the guard ring at y_ring
proc rail {key first last y_ring} {
    set x [stripe $key left]
    set half [expr {[get $key w] / 2.0}]
    set y1 [expr {[centre $key $first] - $half + 0.25}]
    set y2 [expr {[centre $key $last] + $half - 0.25}]
    if {$y_ring < $y1} {set y1 [expr {$y_ring - 0.25}]} else {set y2 [expr {$y_ring + 0.25}]}
    rect metal2 [expr {$x - 0.20}] $y1 [expr {$x + 0.20}] $y2
    rect metal1 [expr {$x - 0.30}] [expr {$y_ring - 0.30}] [expr {$x + 0.30}] [expr {$y_ring + 0.30}]
    via via1 [expr {$x - 0.20}] [expr {$y_ring - 0.20}] [expr {$x + 0.20}] [expr {$y_ring + 0.20}]
}

# Draw the devices
mirror a nmos 22.0 40 10 2 60.6 3.2 1.0 6 2.0
mirror b pmos 22.0 40 10 4 4.0 5.2 1.0 4 2.0
mirror c nmos 74.5 28 7 4 4.0 5.2 57.6
device calgen_c_top nmos 4 29.9 1 0 1 0 0
device calgen_switch_bottom nmos 1 0.5 1 0 1 0 0
device calgen_switch_top nmos 1 0.5 1 1 0 0 0
device calgen_replica_load nmos 5 0.5 28 1 0 0 100
device calgen_replica_switch nmos 0.5 0.5 1 1 0 0 0

load calgen
units microns
snap internal

# 1 uA to 100 nA mirror, both outputs in the middle of the ten diode units
puts "calgen: 100 nA mirror"
set row 0
foreach kind {dummy diode diode diode diode diode out out diode diode diode diode diode dummy} {
    switch $kind {
        dummy {dummy_row a $row}
        diode {diode_row a $row}
        out {unit_row a $row; strap a $row; stripe_via a $row left}
    }
    incr row
}
set ring_a [expr {[origin a 13] + 2.4}]
rail a 0 13 58.5
gate_bus a 1 12
guard p 0.5 58.5 55.0 $ring_a

# Tie the substrate between the two outputs, since the middle of their 40 um gates is more than
# 20 um from the ring (LU.b)
set y [expr {([centre a 6] + [centre a 7]) / 2.0}]
tap p 1.6 [expr {$y - 0.15}] 54.9 [expr {$y + 0.15}]
name ma metal1 1.0 70.0 1.3 70.4
foreach row {6 7} net {na1 na2} {
    set x [stripe a mid]
    set yc [centre a $row]
    name $net metal1 [expr {$x - 0.13}] [expr {$yc - 0.3}] [expr {$x + 0.13}] [expr {$yc + 0.3}]
}

# Cascode gates on iref, which leaves at the top
set iref_x [expr {[get a cascode] - 2.0}]
for {set row 1} {$row <= 12} {incr row} {gate_via a $row $iref_x}
set iref_top [expr {$ring_a + 11.4}]
rect metal2 [expr {$iref_x - 0.20}] [centre a 1] [expr {$iref_x + 0.20}] $iref_top
pin iref metal2 [expr {$iref_x - 0.20}] [expr {$iref_top - 0.5}] [expr {$iref_x + 0.20}] $iref_top

# 100 nA pMOS turnaround, ABBA twice
puts "calgen: pMOS turnaround"
set row 0
foreach kind {dummy diode out out diode diode out out diode dummy} {
    switch $kind {
        dummy {dummy_row b $row}
        diode {diode_row b $row}
        out {
            unit_row b $row
            strap b $row
            stripe_via b $row left
            stripe_via b $row mid
            stripe_via b $row right
        }
    }
    incr row
}
rail b 0 9 0.8
gate_bus b 1 8
guard n 0.5 0.8 55.0 56.2
name mb metal1 1.0 20.0 1.3 20.4

# Tie the well across the middle, so every part of the array is within 20 um of a tie (LU.a)
set y [expr {([centre b 4] + [centre b 5]) / 2.0}]
tap n 1.6 [expr {$y - 0.15}] 54.9 [expr {$y + 0.15}]

# Join the output units' inner nodes
set x [stripe b mid]
rect metal2 [expr {$x - 0.20}] [expr {[centre b 2] - 1.75}] [expr {$x + 0.20}] [expr {[centre b 7] + 1.75}]
name nb1 metal2 [expr {$x - 0.20}] [centre b 4] [expr {$x + 0.20}] [expr {[centre b 4] + 0.4}]

# Join the output drains into nc and take it across to the 1 nA mirror
set x [stripe b right]
set y_nc [centre b 7]
rect metal2 [expr {$x - 0.20}] [expr {[centre b 2] - 1.75}] [expr {$x + 0.20}] [expr {$y_nc + 1.75}]
rect metal2 $x [expr {$y_nc - 0.20}] [expr {$x + 1.0}] [expr {$y_nc + 0.20}]
via via2 [expr {$x + 0.6}] [expr {$y_nc - 0.15}] [expr {$x + 1.0}] [expr {$y_nc + 0.15}]
set nc_x [expr {[get c cascode] - 1.0}]
rect metal3 [expr {$x + 0.6}] [expr {$y_nc - 0.20}] [expr {$nc_x + 0.2}] [expr {$y_nc + 0.20}]
via via2 [expr {$nc_x - 0.15}] [expr {$y_nc - 0.15}] [expr {$nc_x + 0.15}] [expr {$y_nc + 0.15}]

# pb from the second 100 nA output down to the pMOS cascode gates
set pb_x [expr {[get a cascode] + 2.0}]
set x [stripe a right]
set yc [centre a 7]
stripe_via a 7 right
rect metal2 [expr {$pb_x - 0.20}] [expr {$yc - 0.20}] $x [expr {$yc + 0.20}]
rect metal2 [expr {$pb_x - 0.20}] [centre b 1] [expr {$pb_x + 0.20}] [expr {$yc + 0.20}]
for {set row 1} {$row <= 8} {incr row} {gate_via b $row $pb_x}
name pb metal2 [expr {$pb_x - 0.20}] 57.2 [expr {$pb_x + 0.20}] 57.6

# 100 nA to 1 nA mirror, the stack of five in the middle of the twenty diode units
# The stack's top unit is 1.9 um longer and keeps its drain in line with the others.
puts "calgen: 1 nA mirror"
for {set row 0} {$row < 27} {incr row} {
    if {$row == 0 || $row == 26} {
        dummy_row c $row
    } elseif {$row < 11 || $row > 15} {
        diode_row c $row
    } elseif {$row < 15} {
        unit_row c $row "" 0 0
        strap c $row
    } else {
        unit_row c $row calgen_c_top -0.95
        strap c $row
    }
}
stripe_via c 11 left
rail c 0 11 0.8
rail c 16 26 142.6
gate_bus c 1 25
# The right side sits 0.36 um from the cascodes' drains, so the ties on both sides reach
# every part of the 28 um gates between them (LU.b)
guard p 57.0 0.8 96.8 142.6
name mc metal1 57.6 30.0 57.9 30.4

# Chain the stack from the rail up to the cascode unit
foreach row {11 12 13 14} net {cs3 cs2 cs1 cs0} {
    set xm [stripe c mid]
    set xl [stripe c left]
    if {$row == 14} {set xl [expr {$xl - 1.9}]}
    set lower [centre c $row]
    set upper [centre c [expr {$row + 1}]]
    stripe_via c $row mid upper
    rect metal2 [expr {$xm - 0.20}] [expr {$lower + 0.9}] [expr {$xm + 0.20}] [expr {$upper - 1.1}]
    rect metal2 [expr {$xl - 0.20}] [expr {$upper - 1.5}] [expr {$xm + 0.20}] [expr {$upper - 1.1}]
    via via1 [expr {$xl - 0.10}] [expr {$upper - 1.7}] [expr {$xl + 0.10}] [expr {$upper - 0.9}]
    name $net metal2 [expr {$xm - 2.0}] [expr {$upper - 1.5}] [expr {$xm - 1.6}] [expr {$upper - 1.1}]
}
set x [stripe c mid]
set yc [centre c 15]
name nc1 metal1 [expr {$x - 0.13}] [expr {$yc - 0.3}] [expr {$x + 0.13}] [expr {$yc + 0.3}]

# Cascode gates on nc
for {set row 1} {$row <= 25} {incr row} {
    if {$row < 11 || $row > 14} {gate_via c $row $nc_x}
}
rect metal2 [expr {$nc_x - 0.20}] [centre c 1] [expr {$nc_x + 0.20}] [expr {[centre c 25] + 2.7}]
name nc metal2 [expr {$nc_x - 0.20}] 60.0 [expr {$nc_x + 0.20}] 60.4

# Output switches
# Each pair shares its source stripe, the 1 nA pair on x1 and the 100 nA pair on x100. x1 comes
# from the 1 nA cascode in Metal2 between grounded Metal2 and over grounded Metal1.
puts "calgen: switches and replica"
set xs 99.5
set y_low [centre c 15]
set y_high [centre a 6]
place calgen_switch_top $xs [expr {$y_low + 0.095}]
place calgen_switch_bottom [expr {$xs + 0.88}] [expr {$y_low - 0.095}]
place calgen_switch_bottom $xs [expr {$y_high - 0.095}]
place calgen_switch_top [expr {$xs + 0.88}] [expr {$y_high + 0.095}]

# x1 link and its shield
set x [stripe c right]
via via1 [expr {$x - 0.10}] [expr {$y_low - 0.30}] [expr {$x + 0.10}] [expr {$y_low + 0.30}]
rect metal2 $x [expr {$y_low - 0.15}] [expr {$xs + 0.44}] [expr {$y_low + 0.15}]
via via1 [expr {$xs + 0.34}] [expr {$y_low - 0.30}] [expr {$xs + 0.54}] [expr {$y_low + 0.30}]
name x1 metal2 [expr {$x + 1.0}] [expr {$y_low - 0.15}] [expr {$x + 1.4}] [expr {$y_low + 0.15}]
rect metal1 [expr {$x + 0.35}] [expr {$y_low - 1.0}] [expr {$xs - 0.80}] [expr {$y_low + 1.0}]
foreach side {-1 1} {
    set y1 [expr {$y_low + $side * 0.45}]
    set y2 [expr {$y_low + $side * 0.80}]
    if {$side < 0} {lassign [list $y2 $y1] y1 y2}
    rect metal2 [expr {$x + 0.45}] $y1 [expr {$xs - 0.80}] $y2
    via via1 [expr {$x + 0.6}] [expr {$y1 + 0.05}] [expr {$xs - 0.95}] [expr {$y2 - 0.05}]
}

# x100 arrives in Metal3 from the 100 nA mirror
set x [stripe a right]
set yc [centre a 6]
stripe_via a 6 right
rect metal2 $x [expr {$yc - 0.20}] [expr {$x + 1.0}] [expr {$yc + 0.20}]
via via2 [expr {$x + 0.6}] [expr {$yc - 0.15}] [expr {$x + 1.0}] [expr {$yc + 0.15}]
set x100_x [expr {[stripe c right] + 0.6}]
rect metal3 [expr {$x + 0.6}] [expr {$yc - 0.20}] [expr {$x100_x + 0.25}] [expr {$yc + 0.20}]
via via2 [expr {$x100_x - 0.15}] [expr {$yc - 0.15}] [expr {$x100_x + 0.25}] [expr {$yc + 0.15}]
rect metal2 [expr {$x100_x - 0.15}] [expr {$yc - 0.15}] [expr {$xs + 0.44}] [expr {$yc + 0.15}]
via via1 [expr {$xs + 0.34}] [expr {$y_high - 0.30}] [expr {$xs + 0.54}] [expr {$y_high + 0.30}]
name x100 metal2 [expr {$x100_x + 0.5}] [expr {$yc - 0.15}] [expr {$x100_x + 0.9}] [expr {$yc + 0.15}]

# calline joins the two left stripes and leaves in Metal3
set y_mid [expr {($y_low + $y_high) / 2.0}]
rect metal1 [expr {$xs - 0.57}] [expr {$y_high - 0.43}] [expr {$xs - 0.31}] [expr {$y_low + 0.43}]
via via1 [expr {$xs - 0.54}] [expr {$y_mid - 0.30}] [expr {$xs - 0.34}] [expr {$y_mid + 0.30}]
via via2 [expr {$xs - 0.59}] [expr {$y_mid - 0.15}] [expr {$xs - 0.29}] [expr {$y_mid + 0.15}]
set edge [expr {$xs + 5.0}]
rect metal3 [expr {$xs - 0.60}] [expr {$y_mid - 0.20}] $edge [expr {$y_mid + 0.20}]
pin calline metal3 [expr {$edge - 0.5}] [expr {$y_mid - 0.20}] $edge [expr {$y_mid + 0.20}]

# ref_line and dump100 leave the right stripes in Metal3
foreach y [list $y_low $y_high] net {ref_line dump100} {
    via via1 [expr {$xs + 1.22}] [expr {$y - 0.30}] [expr {$xs + 1.42}] [expr {$y + 0.30}]
    rect metal2 [expr {$xs + 1.2}] [expr {$y - 0.20}] [expr {$xs + 2.0}] [expr {$y + 0.20}]
    via via2 [expr {$xs + 1.7}] [expr {$y - 0.15}] [expr {$xs + 2.0}] [expr {$y + 0.15}]
}
rect metal3 [expr {$xs + 1.7}] [expr {$y_low - 0.20}] $edge [expr {$y_low + 0.20}]
pin ref_line metal3 [expr {$edge - 0.5}] [expr {$y_low - 0.20}] $edge [expr {$y_low + 0.20}]
rect metal3 [expr {$xs + 1.7}] [expr {$y_high - 0.20}] [expr {$xs + 4.3}] [expr {$y_high + 0.20}]
via via3 [expr {$xs + 3.9}] [expr {$y_high - 0.15}] [expr {$xs + 4.3}] [expr {$y_high + 0.15}]
name dump100 metal1 [expr {$xs + 1.19}] [expr {$y_high - 0.1}] [expr {$xs + 1.45}] [expr {$y_high + 0.1}]

# hi and hi_b gate lines
set hi_x [expr {$xs + 2.45}]
set hib_x [expr {$xs + 3.15}]
foreach y [list [expr {$y_low - 0.80}] [expr {$y_high - 0.80}]] x1 [list [expr {$xs + 1.0}] $xs] {
    rect metal1 $x1 $y [expr {$hi_x + 0.25}] [expr {$y + 0.16}]
    rect metal1 [expr {$hi_x - 0.25}] [expr {$y - 0.30}] [expr {$hi_x + 0.25}] [expr {$y + 0.16}]
    via via1 [expr {$hi_x - 0.20}] [expr {$y - 0.27}] [expr {$hi_x + 0.20}] [expr {$y - 0.05}]
}
foreach y [list [expr {$y_low + 0.64}] [expr {$y_high + 0.64}]] x1 [list $xs [expr {$xs + 1.0}]] {
    rect metal1 $x1 $y [expr {$hib_x + 0.25}] [expr {$y + 0.16}]
    rect metal1 [expr {$hib_x - 0.25}] $y [expr {$hib_x + 0.25}] [expr {$y + 0.46}]
    via via1 [expr {$hib_x - 0.20}] [expr {$y + 0.21}] [expr {$hib_x + 0.20}] [expr {$y + 0.43}]
}
rect metal2 [expr {$hi_x - 0.20}] [expr {$y_high - 1.2}] [expr {$hi_x + 0.20}] [expr {$y_low - 0.7}]
rect metal2 [expr {$hib_x - 0.20}] [expr {$y_high + 0.7}] [expr {$hib_x + 0.20}] [expr {$y_low + 1.2}]
pin hi metal2 [expr {$hi_x - 0.20}] [expr {$y_high - 1.2}] [expr {$hi_x + 0.20}] [expr {$y_high - 0.8}]
pin hi_b metal2 [expr {$hib_x - 0.20}] [expr {$y_low + 0.8}] [expr {$hib_x + 0.20}] [expr {$y_low + 1.2}]

# Cross switch below the high pair, at the pitch of the pairs
# calline drops to it in Metal3, since the gate contact of the high pair blocks the Metal1 bar and
# x100 crosses its path in Metal2.
set y_cross [expr {$y_high - 2.2}]
place calgen_switch_bottom $xs [expr {$y_cross - 0.095}]
via via1 [expr {$xs - 0.54}] [expr {$y_cross - 0.30}] [expr {$xs - 0.34}] [expr {$y_cross + 0.30}]
via via2 [expr {$xs - 0.59}] [expr {$y_cross - 0.15}] [expr {$xs - 0.29}] [expr {$y_cross + 0.15}]
rect metal3 [expr {$xs - 0.60}] [expr {$y_cross - 0.20}] [expr {$xs - 0.20}] [expr {$y_mid + 0.20}]

# xbus leaves the right stripe in Metal3
via via1 [expr {$xs + 0.34}] [expr {$y_cross - 0.30}] [expr {$xs + 0.54}] [expr {$y_cross + 0.30}]
rect metal2 [expr {$xs + 0.32}] [expr {$y_cross - 0.20}] [expr {$xs + 1.0}] [expr {$y_cross + 0.20}]
via via2 [expr {$xs + 0.7}] [expr {$y_cross - 0.15}] [expr {$xs + 1.0}] [expr {$y_cross + 0.15}]
rect metal3 [expr {$xs + 0.7}] [expr {$y_cross - 0.20}] $edge [expr {$y_cross + 0.20}]
pin xbus metal3 [expr {$edge - 0.5}] [expr {$y_cross - 0.20}] $edge [expr {$y_cross + 0.20}]

# xsel gate line, its pin under hi
set y [expr {$y_cross - 0.80}]
rect metal1 $xs $y [expr {$hi_x + 0.25}] [expr {$y + 0.16}]
rect metal1 [expr {$hi_x - 0.25}] [expr {$y - 0.30}] [expr {$hi_x + 0.25}] [expr {$y + 0.16}]
via via1 [expr {$hi_x - 0.20}] [expr {$y - 0.27}] [expr {$hi_x + 0.20}] [expr {$y - 0.05}]
rect metal2 [expr {$hi_x - 0.20}] [expr {$y - 0.40}] [expr {$hi_x + 0.20}] $y
pin xsel metal2 [expr {$hi_x - 0.20}] [expr {$y - 0.40}] [expr {$hi_x + 0.20}] $y

# Replica pixel, drawn as the column's own load and calibration switch
set y0 [expr {$ring_a + 0.4}]
rect metal1 0.5 $ring_a 44.3 $y0
rect metal1 0.5 $y0 44.3 [expr {$y0 + 0.8}]
box values 1.6 [expr {$y0 + 0.15}] 43.5 [expr {$y0 + 0.4}]
sg13g2::hvsubconn_draw
via via1 2.0 [expr {$y0 + 0.5}] 19.8 [expr {$y0 + 0.75}]
via via1 23.2 [expr {$y0 + 0.5}] 38.5 [expr {$y0 + 0.75}]
rect metal2 1.6 $y0 38.9 [expr {$y0 + 1.45}]

# load, 28 fingers of 5 um, gate and drain on vdd
place calgen_replica_load 16.27 [expr {$y0 + 4.4}]
for {set k 1} {$k < 28} {incr k 2} {
    set x [expr {3.95 + 0.88 * $k}]
    rect metal1 [expr {$x - 0.13}] [expr {$y0 + 1.3}] [expr {$x + 0.13}] [expr {$y0 + 1.95}]
}
rect metal1 3.95 [expr {$y0 + 6.945}] 28.59 [expr {$y0 + 7.4}]
via via1 4.5 [expr {$y0 + 7.0}] 28.0 [expr {$y0 + 7.3}]
rect metal1 2.91 [expr {$y0 + 1.1}] 28.6 [expr {$y0 + 1.4}]
name rep100 metal1 15.0 [expr {$y0 + 1.1}] 15.4 [expr {$y0 + 1.4}]

# switch, dump100 on the left, rep100 on the right, gate on the vdd plate
place calgen_replica_switch 2.6 [expr {$y0 + 1.3}]
rect metal1 0.3 [expr {$y0 + 1.1}] 2.29 [expr {$y0 + 1.385}]
via via1 0.45 [expr {$y0 + 1.1}] 1.15 [expr {$y0 + 1.385}]
rect metal1 2.35 [expr {$y0 + 1.595}] 2.85 [expr {$y0 + 2.35}]
via via1 2.45 [expr {$y0 + 1.95}] 2.75 [expr {$y0 + 2.25}]
rect metal2 2.4 [expr {$y0 + 1.9}] 3.3 [expr {$y0 + 2.35}]
rect metal2 3.3 [expr {$y0 + 1.7}] 33.3 [expr {$y0 + 9.6}]

# dump100 from the high pair in Metal4
rect metal2 0.3 [expr {$y0 + 1.055}] 1.3 [expr {$y0 + 2.6}]
via via2 0.4 [expr {$y0 + 2.1}] 1.2 [expr {$y0 + 2.5}]
rect metal3 0.3 [expr {$y0 + 2.05}] 1.3 [expr {$y0 + 3.6}]
via via3 0.4 [expr {$y0 + 3.1}] 1.2 [expr {$y0 + 3.5}]
rect metal4 0.35 [expr {$y0 + 3.05}] [expr {$xs + 4.35}] [expr {$y0 + 3.55}]
rect metal4 [expr {$xs + 3.85}] [expr {$y_high - 0.25}] [expr {$xs + 4.35}] [expr {$y0 + 3.55}]

# Supplies
# vdd runs up the left edge in Metal3 from the pMOS rail to the replica's vdd plate
set x [stripe b left]
rect metal2 [expr {$x - 0.20}] 0.0 [expr {$x + 0.20}] 0.6
via via2 [expr {$x - 0.20}] 0.1 [expr {$x + 0.20}] 0.5
rect metal3 1.4 0.0 2.2 [expr {$ring_a - 0.7}]
rect metal3 1.4 [expr {$ring_a - 1.1}] 5.0 [expr {$ring_a - 0.7}]
rect metal3 3.5 [expr {$ring_a - 1.1}] 5.0 [expr {$y0 + 5.0}]
via via2 3.6 [expr {$y0 + 3.0}] 4.9 [expr {$y0 + 4.5}]
pin vdd metal2 [expr {$x - 0.20}] 0.0 [expr {$x + 0.20}] 0.4

# Join the two nMOS guard rings
rect metal1 55.0 62.0 57.0 62.4
rect metal1 55.0 102.0 57.0 102.4
set x [stripe c left]
rect metal2 [expr {$x - 0.20}] 0.0 [expr {$x + 0.20}] 0.6
pin vss metal2 [expr {$x - 0.20}] 0.0 [expr {$x + 0.20}] 0.4

# Write the layout
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write calgen.gds
cd ../..
drc check
drc catchup
puts "magic drc: [drc listall count total]"
quit -noprompt
