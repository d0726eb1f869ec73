# Painting procedures of the drawn blocks

# Place a cell with its origin on x y, since the kit's generators draw at the origin
proc place {name x y} {
    box values $x $y $x $y
    getcell $name child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures read the box in internal units
proc via {kind x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    units internal
    sg13g2::${kind}_draw
    units microns
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Name an inner net with the schematic's flattened name, so probes reach it
proc name {net layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $net c $layer
}

# Draw a square MIM unit in its own cell
proc capacitor {name side} {
    load $name
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $side
    dict set p l $side
    dict set p doports 0
    sg13g2::cap_cmim_draw $p
}
