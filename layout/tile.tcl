# ---------------------------------------------------------------------------
# tile.tcl    two columns by four rows of bitcell
# ---------------------------------------------------------------------------

source layout/common.tcl
source layout/pitch.tcl

open_cell tile

# ------------------------------------------------------------ cells
# Rows 0 and 2 are turned upside down so that each pair of rows shares its
# read bit line contacts. The right column mirrors the left about the pair's
# centre line (x = cell_width), so both read bit lines see the same load.
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $cell_height}]
    if {$row % 2 == 0} {
        getcell bitcell v   child 0 [on_grid $cell_height] parent 0 [on_grid $y]
        identify XL$row
        getcell bitcell 180 child [on_grid $cell_width] [on_grid $cell_height] parent [on_grid $cell_width] [on_grid $y]
        identify XR$row
    } else {
        getcell bitcell 0   child 0 0 parent 0 [on_grid $y]
        identify XL$row
        getcell bitcell h   child [on_grid $cell_width] 0 parent [on_grid $cell_width] [on_grid $y]
        identify XR$row
    }
}

# ------------------------------------------------------------ labels
# Each label sits on a patch of its own metal in this cell.
proc tile_label {name layer x y} {
    paint_rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    port_label $name $layer $x $y
}

# Cell-frame positions of the lines, from layout/bitcell.tcl.
set wwl_y   0.415
set rwl_y   0.855
set columns {WBL 0.865  VDD_TILE 2.15  WBLB 3.435  VSS 3.80  RVSS 4.25  RBL 4.635}

for {set row 0} {$row < 4} {incr row} {
    set base [expr {$row * $cell_height}]
    if {$row % 2 == 0} {
        tile_label WWL$row m1 1.2 [expr {$base + $cell_height - $wwl_y}]
        tile_label RWL$row m1 1.2 [expr {$base + $cell_height - $rwl_y}]
    } else {
        tile_label WWL$row m1 1.2 [expr {$base + $wwl_y}]
        tile_label RWL$row m1 1.2 [expr {$base + $rwl_y}]
    }
}

set y [expr {1.5 * $cell_height + 0.3}]
foreach {name x} $columns {
    if {$name in {VDD_TILE VSS}} {
        tile_label $name m2 $x $y
        continue
    }
    tile_label ${name}_L m2 $x $y
    tile_label ${name}_R m2 [expr {2 * $cell_width - $x}] $y
}

write_cell tile
quit -noprompt
