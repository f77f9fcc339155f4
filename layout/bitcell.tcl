# ---------------------------------------------------------------------------
# bitcell.tcl    8T cell with read stack, drawn from kit generators
# ---------------------------------------------------------------------------

source layout/common.tcl
source layout/pitch.tcl

set width  $cell_width
set height $cell_height

# Every edge is a mirror line. Shapes centred on an edge are drawn whole and
# coincide with those of the neighbour, so the cell is clean on its own.

# ------------------------------------------------------------ floorplan
# gate rows (y). A pass gate shares its storage contact with a pull-down of
# twice its width, and its poly must clear that wider diffusion by 0.075 um,
# so the pass gates sit half way between that contact and the edge, with a
# longer contact distance (pass_gap).
set row_low    0.22
set row_pass   [expr {($height + 0.44) / 2.0}]
set row_high   [expr {$height - 0.22}]
set row_read   [expr {$height - $row_pass}]
set pass_gap   [expr {$row_pass - 0.075 - 0.44}]

# diffusion strips (x): n1 holds PDT and PGT, n2 PDB and PGB, r the read stack
set n1_left    0.235
set p1_left    1.595
set p2_left    2.285
set n2_left    3.225
set r_left     4.425

set n1_right   [expr {$n1_left + 0.84}]
set p1_right   [expr {$p1_left + 0.42}]
set p2_right   [expr {$p2_left + 0.42}]
set n2_right   [expr {$n2_left + 0.84}]
set r_right    [expr {$r_left + 0.42}]

set n1         [expr {$n1_left + 0.42}]
set pgt        [expr {$n1_right - 0.21}]
set p1         [expr {$p1_left + 0.21}]
set p2         [expr {$p2_left + 0.21}]
set n2         [expr {$n2_left + 0.42}]
set pgb        [expr {$n2_left + 0.21}]
set r          [expr {$r_left + 0.21}]

# vertical metal 2 lines
set line_vss   0.0
set line_wbl   $pgt
set line_vdd   [expr {($p1_right + $p2_left) / 2.0}]
set line_wblb  $pgb
set line_vss2  3.80
set line_rvss  4.25
set line_rbl   $r
set line_vss3  $width

# horizontal metal 1 lines (centre)
set line_wwl   0.415
set line_rwl   0.855

# poly contacts
set pc_wwlt    [list 0.0    0.86]
set pc_q       [list $p1    0.905]
set pc_qb      [list $p2    [expr {$height - 0.905}]]
set pc_wwlb    [list [expr {$pgb + 0.485}] 0.40]
set pc_rwl     [list $width 0.26]

open_cell bitcell

# ------------------------------------------------------------ devices
set wide   {w 0.84 l 0.15 diffcov 75}
set narrow {w 0.42 l 0.15}
set pass   [dict create w 0.42 l 0.15 gate_to_diffcont $pass_gap]

place_device nfet_01v8     XPDT $n1  $row_low  90 $wide
place_device pfet_01v8_hvt XPUT $p1  $row_low  90 $narrow
place_device nfet_01v8     XPGT $pgt $row_pass 90 $pass
place_device pfet_01v8_hvt XPUB $p2  $row_high 90 $narrow
place_device nfet_01v8     XPDB $n2  $row_high 90 $wide
place_device nfet_01v8     XPGB $pgb $row_read 90 $pass
place_device nfet_01v8     XRA  $r   $row_low  90 $narrow
place_device nfet_01v8     XRD  $r   $row_high 90 $narrow

# The read stack's two devices meet in one strip of diffusion.
paint_rect ndiff $r_left [expr {$row_low + 0.36}] $r_right [expr {$row_high - 0.36}]

# ------------------------------------------------------------ wells and taps
# The generators' own wells are replaced by one well over both pull-ups.
erase_rect nwell -1 -1 [expr {$width + 1}] [expr {$height + 1}]
paint_rect nwell [expr {$p1_left - 0.18}] -0.325 [expr {$p2_right + 0.18}] [expr {$height + 0.325}]

# Taps sit on the top corners and above PUT, clear of every gate by 0.27 um.
tap_contact psd psc 0.0 $height \
    -0.205 [expr {$height - 0.09}] 0.205 [expr {$height + 0.09}] x
tap_contact nsd nsc $p1 $height \
    $p1_left [expr {$height - 0.085}] $p1_right [expr {$height + 0.085}] x
tap_contact psd psc $width $height \
    [expr {$width - 0.09}] [expr {$height - 0.205}] [expr {$width + 0.09}] [expr {$height + 0.205}] x

# ------------------------------------------------------------ poly
poly_contact {*}$pc_wwlt x
poly_contact {*}$pc_q    x
poly_contact {*}$pc_qb   x
poly_contact {*}$pc_wwlb x
poly_contact {*}$pc_rwl  x

proc gate_line {x1 x2 y} {
    paint_rect poly $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}]
}
gate_line -0.165                      [expr {$n1_right + 0.13}]             $row_pass
gate_line [expr {$n1_left - 0.13}]    [expr {[lindex $pc_qb 0] + 0.165}]    $row_low
gate_line [expr {[lindex $pc_q 0] - 0.165}] [expr {$r_right + 0.13}]        $row_high
gate_line [expr {$n2_left - 0.13}]    [expr {[lindex $pc_wwlb 0] + 0.165}]  $row_read
gate_line [expr {$r_left - 0.13}]     [expr {$width + 0.165}]               $row_low

# ------------------------------------------------------------ local interconnect
# supplies and bit lines on the edges
paint_rect li -0.085 -0.085 [expr {$n1 - 0.2}] 0.085
paint_rect li [expr {$p1 - 0.15}] -0.085 [expr {$line_vdd + 0.085}] 0.085
paint_rect li [expr {$p1 - 0.165}] [expr {$height - 0.085}] [expr {$p2 + 0.15}] [expr {$height + 0.085}]
paint_rect li [expr {$line_rvss - 0.085}] [expr {$height - 0.085}] [expr {$r + 0.15}] [expr {$height + 0.085}]

# storage nodes
paint_rect li [expr {$n1 - 0.35}] 0.355 [expr {$p1 + 0.23}] 0.525
paint_rect li [expr {$p1 - 0.085}] 0.355 [expr {$p1 + 0.085}] [lindex $pc_q 1]
paint_rect li [expr {$p2 - 0.23}] [expr {$height - 0.525}] [expr {$n2 + 0.35}] [expr {$height - 0.355}]
paint_rect li [expr {$p2 - 0.085}] [lindex $pc_qb 1] [expr {$p2 + 0.085}] [expr {$height - 0.355}]

# word line contacts to metal 1
paint_rect li -0.085 [expr {$line_wwl - 0.085}] 0.085 [lindex $pc_wwlt 1]
set x [lindex $pc_wwlb 0]
paint_rect li [expr {$x - 0.085}] 0.235 [expr {$x + 0.085}] 0.565
paint_rect li [expr {$width - 0.085}] [lindex $pc_rwl 1] [expr {$width + 0.085}] [expr {$line_rwl + 0.085}]

# ------------------------------------------------------------ metal 1
paint_rect m1 -0.145 [expr {$line_wwl - 0.07}] [expr {$width + 0.145}] [expr {$line_wwl + 0.07}]
paint_rect m1 -0.145 [expr {$line_rwl - 0.07}] [expr {$width + 0.145}] [expr {$line_rwl + 0.07}]
mcon_pad 0.0 $line_wwl x
mcon_pad [lindex $pc_wwlb 0] $line_wwl x
mcon_pad $width $line_rwl x

# ------------------------------------------------------------ metal 2 and 3
foreach x [list $line_vss $line_vdd $line_wblb $line_rbl] {
    li_to_m2 $x 0.0
}
foreach x [list $line_vss $line_wbl $line_vdd $line_vss2 $line_rvss $line_vss3] {
    li_to_m2 $x $height
}
foreach x [list $line_wbl $line_vdd $line_wblb $line_vss2 $line_rvss $line_rbl] {
    paint_rect m2 [expr {$x - 0.07}] -0.16 [expr {$x + 0.07}] [expr {$height + 0.16}]
}
foreach x [list $line_vss $line_vss3] {
    paint_rect m2 [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] [expr {$height + 0.16}]
}

# Metal 3 straps on the edges join the three ground lines of a cell and the
# supply lines of neighbouring columns. They stay clear of the word lines.
foreach x [list $line_vss $line_vss2 $line_vss3] {
    via2_pad $x $height
}
via2_pad $line_vdd 0.0
paint_rect m3 -0.165 [expr {$height - 0.165}] [expr {$width + 0.165}] [expr {$height + 0.165}]
paint_rect m3 -0.165 -0.165 [expr {$width + 0.165}] 0.165

# ------------------------------------------------------------ labels
port_label WWL  m1 1.2 $line_wwl
port_label RWL  m1 1.2 $line_rwl
port_label WBL  m2 $line_wbl  0.25
port_label WBLB m2 $line_wblb 0.25
port_label RBL  m2 $line_rbl  0.25
port_label RVSS m2 $line_rvss 0.25
port_label VDD  m2 $line_vdd  0.25
port_label VSS  m2 $line_vss2 0.25
net_label  Q    li 1.0 0.44
net_label  QB   li 3.0 [expr {$height - 0.44}]

write_cell bitcell
quit -noprompt
