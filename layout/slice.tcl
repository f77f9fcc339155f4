# ---------------------------------------------------------------------------
# slice.tcl    sense amplifier, reference, switches and 2x4 tile
# ---------------------------------------------------------------------------

source layout/common.tcl
source layout/pitch.tcl

set width [expr {2 * $cell_width}]
set half  $cell_width

start_block slice

# Each label of the top cell sits on a patch of its own metal, drawn inside
# the line that it names.
proc patch_pin {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    pin $name $layer $x $y
}

# ------------------------------------------------------------ tile lines
# The column lines are found from the tile's own labels, so the slice follows
# the bitcell as it is drawn.
proc tile_label {name} {
    load tile
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x y
    load slice
    return [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
}
foreach name {WBL_L WBLB_L RVSS_L RBL_L RBL_R RVSS_R WBLB_R WBL_R VSS VDD_TILE} {
    set column($name) [lindex [tile_label $name] 0]
}

# ------------------------------------------------------------ placement
# Heights of the blocks and of the band between the switches and the tile,
# from their scripts.
set sa_bottom  -26.2
set ref_base   0.3
set ref_top    [expr {$ref_base + 7.58}]
set sw_top     [expr {$ref_top + 7.39}]
set y_rbl      [expr {$sw_top + 0.4}]
set y_rvss     [expr {$y_rbl + 0.8}]
set y_wblb     [expr {$y_rvss + 0.8}]
set y_wbl      [expr {$y_wblb + 0.8}]
set tile_base  [expr {$y_wbl + 0.75}]

box values 0 0 0 0
getcell sense_amp child 0 0 parent 0 0
identify XSA
getcell reference child 0 0 parent 0 [um $ref_base]
identify XREF
getcell rvss_switch child 0 0 parent 0 [um $ref_top]
identify XSWL
getcell rvss_switch h child 0 0 parent [um $width] [um $ref_top]
identify XSWR
getcell tile child 0 0 parent 0 [um $tile_base]
identify XTILE

# ------------------------------------------------------------ column lines
# Each line of the tile is carried down on metal 2 to the band, where WBL and
# WBLB rise to metal 4 and move out to the slice's edges, RVSS turns along
# metal 3 to its switch, and RBL rises to metal 4 at the tile's own x.
proc line_down {x y_end} {
    global tile_base
    wire m2 0.14 $x $tile_base $x $y_end
}
proc stack4 {x y} {
    via2 $x $y v
    via3 $x $y
    rect m3 [expr {$x - 0.245}] [expr {$y - 0.245}] [expr {$x + 0.245}] [expr {$y + 0.245}]
}

foreach {name y x_out} [list WBL_L $y_wbl 0.3  WBLB_L $y_wblb 0.95 \
                             WBLB_R $y_wblb [expr {$width - 0.95}]  WBL_R $y_wbl [expr {$width - 0.3}]] {
    set x $column($name)
    line_down $x $y
    stack4 $x $y
    wire m4 0.38 $x $y $x_out $y
    rect m4 [expr {$x_out - 0.15}] $sa_bottom [expr {$x_out + 0.15}] [expr {$y + 0.15}]
    patch_pin $name m4 $x_out [expr {$sa_bottom + 0.3}]
}

foreach {name x_switch} [list RVSS_L 0.32 RVSS_R [expr {$width - 0.32}]] {
    set x $column($name)
    line_down $x $y_rvss
    via2 $x $y_rvss v
    wire m3 0.3 $x $y_rvss $x_switch $y_rvss
    via2 $x_switch $y_rvss v
    wire m2 0.28 $x_switch $y_rvss $x_switch $sw_top
    patch_pin $name m3 [expr {($x + $x_switch) / 2}] $y_rvss
}

# RBL_L and RBL_R are mirror images down to the reference and the sense
# amplifier, so that both carry the same wire.
set ref_pin [expr {$width / 2.0 - 1.22}]
set sa_pin  [expr {$width / 2.0 - 2.0}]
foreach {name mirror} {RBL_L 0 RBL_R 1} {
    set x $column($name)
    set x_ref [expr {$mirror ? $width - $ref_pin : $ref_pin}]
    set x_sa  [expr {$mirror ? $width - $sa_pin : $sa_pin}]
    line_down $x $y_rbl
    stack4 $x $y_rbl
    set y_ref [expr {$ref_base + 6.9}]
    wire m4 0.38 $x $y_rbl $x -0.2
    wire m4 0.38 $x $y_ref $x_ref $y_ref
    stack4 $x_ref $y_ref
    wire m4 0.38 $x -0.2 $x_sa -0.2
    stack4 $x_sa -0.2
    patch_pin $name m4 $x [expr {$y_rbl - 1.0}]
}

# ------------------------------------------------------------ VSS
# The tile's VSS lines reach the switches' rail, and the centre one goes on
# to the reference, whose lower rail meets the sense amplifier's.
foreach x [list $column(VSS) [expr {$width - $column(VSS)}]] {
    line_down $x [expr {$sw_top - 0.24}]
    via1 $x [expr {$sw_top - 0.24}]
}
line_down $half [expr {$ref_top - 0.24}]
via1 $half [expr {$sw_top - 0.24}]
via1 $half [expr {$ref_top - 0.24}]

# The reference sits 0.3 um above the sense amplifier to keep their tap
# strips apart, and metal 1 closes the gap between their VSS rails.
rect m1 0 0 $width $ref_base

# ------------------------------------------------------------ ports
foreach {name layer x y} [list \
        VSS      m1 0.6 -0.24 \
        VDD_SA   m1 0.6 -13.705 \
        VDD_REF  m1 0.6 [expr {$ref_base + 2.2}] \
        VDD_SW   m1 0.6 [expr {$ref_top + 1.07}] \
        SAE      m3 0.3 -0.9 \
        SIDE     m2 1.0 -23.0 \
        Q        m1 [expr {$width / 2.0 + 1.38}] -16.9 \
        LFT_EN   m3 0.3 [expr {$ref_base + 3.74}] \
        PRE_B    m3 0.3 [expr {$ref_base + 4.36}] \
        RGT_EN   m3 0.3 [expr {$ref_base + 4.98}] \
        C_SHARE  m3 0.3 [expr {$ref_base + 5.625}] \
        REF_EN_L m2 2.8 [expr {$sw_top - 0.2}] \
        REF_EN_R m2 [expr {$width - 2.8}] [expr {$sw_top - 0.2}] \
        VDD_TILE m2 $column(VDD_TILE) [expr {$tile_base + 0.25}]] {
    patch_pin $name $layer $x $y
}
for {set row 0} {$row < 4} {incr row} {
    foreach line {WWL RWL} {
        lassign [tile_label $line$row] x y
        patch_pin $line$row m1 $x [expr {$y + $tile_base}]
    }
}

# ------------------------------------------------------------ probed nets
# Magic refuses "/" in a label, so a probed net is named as the extracted
# netlist spells it (XSA/DL becomes XSA_DL).
foreach {name layer x y} [list \
        XSA_DL  m1 [expr {$width / 2.0 + 3.78}] -16.9 \
        XSA_DR  m1 [expr {$width / 2.0 - 3.78}] -16.9 \
        XSA_QI  m2 [expr {$width / 2.0 - 1.0}] -15.88 \
        XSA_QBI m2 [expr {$width / 2.0 + 1.0}] -16.33] {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    probe $name $layer $x $y
}

# The storage nodes are found through the bitcell's own labels and named on
# their local interconnect.
select top cell
expand
for {set row 0} {$row < 4} {incr row} {
    foreach side {L R} {
        foreach node {Q QB} {
            box values 0 0 0 0
            goto XTILE/X$side$row/$node
            lassign [box values] x y
            if {$x == 0 && $y == 0} {error "no node X$side$row/$node in the tile"}
            box values $x $y $x $y
            label X$side${row}_$node c li
        }
    }
}

# Only the top cell is saved: the blocks and the tile belong to their own
# scripts.
select top cell
save slice
gds write slice.gds
cd ../..
quit -noprompt
