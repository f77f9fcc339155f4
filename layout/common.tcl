# ---------------------------------------------------------------------------
# common.tcl    shared drawing procedures for the layout scripts
# ---------------------------------------------------------------------------

# Every coordinate is in um. Scripts run from the repository's root.

# ------------------------------------------------------------ boxes and paint
# Magic truncates to its 5 nm grid, so each value is rounded to it first.
proc on_grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc um_box {x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
}

proc paint_rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    erase $layer
}

# ------------------------------------------------------------ devices
# Draws a kit generator device in a scratch cell and places it in the edit
# cell, centred on (x, y) and turned by orient (0, 90, 180, 270, h, v, 90h
# and so on), then flattens it. With orient 90 the gate poly runs along x.
proc place_device {generator name x y orient params} {
    set parent [cellname list self]
    set scratch ${parent}__$name
    load $scratch -silent
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${generator}_defaults]
    set merged [dict merge $defaults {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0} $params]
    set merged [sky130::sky130_fd_pr__${generator}_check $merged]
    sky130::sky130_fd_pr__${generator}_draw $merged
    load $parent -silent
    getcell $scratch $orient child 0 0 parent [on_grid $x] [on_grid $y]
    identify $name
    flatten -doinplace $name
    cellname delete $scratch
}

# ------------------------------------------------------------ contacts
# Poly contact on (x, y): 0.17 um cut, poly and local interconnect pads.
# dir is the direction (x or y) of the 0.08 um enclosures.
proc poly_contact {x y dir} {
    set h 0.085
    if {$dir eq "x"} {
        paint_rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        paint_rect li   [expr {$x - 0.165}] [expr {$y - $h}]    [expr {$x + 0.165}] [expr {$y + $h}]
    } else {
        paint_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        paint_rect li   [expr {$x - $h}]    [expr {$y - 0.165}] [expr {$x + $h}]    [expr {$y + 0.165}]
    }
    paint_rect pc [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Tap on (x, y): contact cut of type cut (psc or nsc) in a tap region of
# type tap (psd or nsd) given by its corners, with a local interconnect pad.
proc tap_contact {tap cut x y x1 y1 x2 y2 dir} {
    paint_rect $tap $x1 $y1 $x2 $y2
    set h 0.085
    if {$dir eq "x"} {
        paint_rect li [expr {$x - 0.165}] [expr {$y - $h}] [expr {$x + 0.165}] [expr {$y + $h}]
    } else {
        paint_rect li [expr {$x - $h}] [expr {$y - 0.165}] [expr {$x + $h}] [expr {$y + 0.165}]
    }
    paint_rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Local interconnect to metal 1 on (x, y); dir gives the long side of the
# 0.29 by 0.23 um metal 1 pad.
proc mcon_pad {x y dir} {
    set h 0.085
    if {$dir eq "x"} {
        paint_rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        paint_rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
    paint_rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Local interconnect to metal 2 on (x, y), for a vertical metal 2 line. Both
# metal pads are 0.26 by 0.32 um, long along the line.
proc li_to_m2 {x y} {
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal 2 to metal 3 on (x, y), for a vertical metal 2 line.
proc via2_pad {x y} {
    paint_rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint_rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ------------------------------------------------------------ labels
proc port_label {name layer x y} {
    um_box $x $y $x $y
    label $name c $layer
    port make
}

proc net_label {name layer x y} {
    um_box $x $y $x $y
    label $name c $layer
}

# ------------------------------------------------------------ output
# Cells live in build/layout: they are read from there and saved there
# under their own names. The old file goes first, since load would read it.
proc open_cell {name} {
    file mkdir build/layout
    file delete -force build/layout/$name.mag
    addpath build/layout
    load $name -silent
    box values 0 0 0 0
}

proc write_cell {name} {
    load $name -silent
    select top cell
    cellname filepath $name build/layout
    save
    gds write build/layout/$name.gds
}

# ------------------------------------------------------------ tile nodes
# Point on the local interconnect of a storage node (Q or QB) of a tile cell
# (XL0 to XR3), in the tile's own um, for a label drawn in a parent cell.
# Needs layout/pitch.tcl.
proc tile_storage_point {cell node} {
    global cell_width cell_height
    set points [dict create Q {1.0 0.44} QB [list 3.0 [expr {$cell_height - 0.44}]]]
    lassign [dict get $points $node] x y
    set row [string index $cell end]
    if {$row % 2 == 0} {
        set y [expr {$cell_height - $y}]
    }
    set y [expr {$row * $cell_height + $y}]
    if {[string index $cell 1] eq "R"} {
        set x [expr {2 * $cell_width - $x}]
    }
    return [list $x $y]
}

# ------------------------------------------------------------ grid and wires
# The procedures below serve the sense amplifier, the reference and the RVSS
# switch. They keep each device as a generator cell of its own, and shift
# every x by origin_x, so that a block drawn about a fixed centre line can be
# moved to the centre of the slice.
set origin_x 0.0

# Magic truncates a coordinate to its 5 nm grid, so round it first.
proc um {value} {
    return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    global origin_x
    set x1 [expr {$x1 + $origin_x}]
    set x2 [expr {$x2 + $origin_x}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Straight wire between two points. Metal 3 and metal 4 wires get square
# ends, so that their corners fill.
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    set cap [expr {$layer in {m3 m4} ? $half : 0.0}]
    if {$x1 == $x2} {
        if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $cap}] [expr {$x1 + $half}] [expr {$y2 + $cap}]
    } elseif {$y1 == $y2} {
        if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
        rect $layer [expr {$x1 - $cap}] [expr {$y1 - $half}] [expr {$x2 + $cap}] [expr {$y1 + $half}]
    } else {
        error "wire $layer: ($x1,$y1) to ($x2,$y2) is not straight"
    }
}

# ------------------------------------------------------------ contact stacks
# Local interconnect to metal 1, centred on (x, y).
proc mcon {x y {vertical 0}} {
    set dx [expr {$vertical ? 0.115 : 0.145}]
    set dy [expr {$vertical ? 0.145 : 0.115}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# The metal pads of via1 and via2 are long in one axis only: v (the default)
# stretches them along y, h along x.
proc via1 {x y {axis v}} {
    lassign [expr {$axis eq "v" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    rect m1   [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2   [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {axis v}} {
    lassign [expr {$axis eq "v" ? {0.14 0.185} : {0.185 0.14}}] dx dy
    rect m2   [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m3   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Poly contact with its local interconnect, mcon and metal 1 pad.
proc polycon {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect li   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# Tap strip from x1 to x2 on the row y, for a metal 1 rail drawn apart.
proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsd
        set cut nsc
    } else {
        set diff psd
        set cut psc
    }
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li    [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $cut  [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon  [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------ generator cells
# One kit transistor, drawn by the generator as a cell of its own and placed
# with the centre of its channel at (x, y). Returns the centres of its
# source and drain contacts (sd, left to right) and of its fingers (gate).
# Below 0.26 um of length the generator puts the gate contacts of a
# multi-finger device on alternate sides.
proc mos {name model x y params} {
    global origin_x
    lassign [generator_cell $model $params] cell p
    set w [dict get $p w]
    set l [dict get $p l]
    set nf [dict get $p nf]
    set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]

    # The generator centres the bounding box, so a gate contact on one side
    # only moves the channel off the cell origin.
    set top 0.13
    set bottom 0.13
    if {$nf > 1 && $l < 0.26} {
        set top [expr {$reach + 0.165}]
        set bottom $top
    } else {
        if {[dict get $p topc]} {set top [expr {$reach + 0.165}]}
        if {[dict get $p botc]} {set bottom [expr {$reach + 0.165}]}
    }
    set shift [expr {round(($top - $bottom) / 0.01) * 0.005}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um [expr {$x + $origin_x}]] [um [expr {$y + $shift}]]
    identify $name

    set half_gate [expr {$l / 2.0}]
    if {$nf > 1 && $half_gate < 0.095} {set half_gate 0.095}
    set pitch [expr {2 * $half_gate + 0.29}]
    set sd {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend sd [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    return [dict create sd $sd gate $gates]
}

# ------------------------------------------------------------ labels and blocks
proc pin {name layer x y} {
    global origin_x
    set x [expr {$x + $origin_x}]
    box values [um [expr {$x - 0.07}]] [um [expr {$y - 0.07}]] [um [expr {$x + 0.07}]] [um [expr {$y + 0.07}]]
    label $name c $layer
    port make
}

proc probe {name layer x y} {
    global origin_x
    set x [expr {$x + $origin_x}]
    box values [um [expr {$x - 0.07}]] [um [expr {$y - 0.07}]] [um [expr {$x + 0.07}]] [um [expr {$y + 0.07}]]
    label $name c $layer
}

# Opens an empty cell in build/layout, where the generator cells are saved
# too. The kit's libraries hold a cell named sense_amp, so the search path
# is cut to this folder before the load. The grid is set to 5 nm first:
# cells made before Magic halves its grid on its own are saved at 10 nm.
proc start_block {name} {
    file mkdir build/layout
    cd build/layout
    path search .
    scalegrid 1 2
    snap internal
    file delete -force $name.mag
    load $name
}

proc finish_block {name} {
    select top cell
    writeall force
    gds write $name.gds
    cd ../..
}

# ------------------------------------------------------------ turned generator cells
# The kit cell for one transistor, drawn once and reused. Returns its name
# and its checked parameters.
proc generator_cell {model params} {
    set p [dict merge [sky130::${model}_defaults] {guard 0} $params]
    set p [sky130::${model}_check $p]
    set cell ${model}_[magic::get_gencell_hash $p]
    if {$cell ni [cellname list allcells]} {
        cellname create $cell
        pushstack $cell
        sky130::${model}_draw $p
        property library sky130
        property gencell $model
        property parameters $p
        popstack
    }
    return [list $cell $p]
}

# One kit transistor turned a quarter turn clockwise, channel centre at
# (x, y): the gate runs along x, the top gate contact (topc) lands on the
# right and the source and drain strips lie above and below the channel.
proc mos_turned {name model x y params} {
    global origin_x
    lassign [generator_cell $model $params] cell p
    set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set right [expr {[dict get $p topc] ? $reach + 0.165 : 0.13}]
    set left  [expr {[dict get $p botc] ? $reach + 0.165 : 0.13}]
    set shift [expr {round(($right - $left) / 0.01) * 0.005}]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [um [expr {$x + $origin_x + $shift}]] [um $y]
    identify $name
}

# ------------------------------------------------------------ mirrored blocks
# A block drawn about x = 4 and moved to the centre of the slice. X gives the
# mirror image about that line for the devices of side R.
proc centre_block {} {
    global width origin_x left right centre
    set origin_x [expr {$width / 2.0 - 4.0}]
    set left     [expr {-$origin_x}]
    set right    [expr {$width - $origin_x}]
    set centre   4.0
}
proc X {x} {
    global side
    return [expr {$side eq "L" ? $x : 8.0 - $x}]
}
proc xrect {layer x1 y1 x2 y2} {rect $layer [X $x1] $y1 [X $x2] $y2}
proc xwire {layer width x1 y1 x2 y2} {wire $layer $width [X $x1] $y1 [X $x2] $y2}
