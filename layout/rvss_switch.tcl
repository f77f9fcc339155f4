# ---------------------------------------------------------------------------
# rvss_switch.tcl    column read-ground switch, one bitcell wide
# ---------------------------------------------------------------------------

source layout/common.tcl
source layout/pitch.tcl

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set width  $cell_width
set height 7.39

start_block rvss_switch

# ------------------------------------------------------------ rails and wells
rect m1 0 0.83 $width 1.31
tap n 0.2 [expr {$width - 0.2}] 1.07
rect m1 0 6.91 $width $height
tap p 0.2 [expr {$width - 0.2}] 7.15
rect nwell 0 0.65 $width 4.0

# ------------------------------------------------------------ line driver
# Both devices have two fingers, so their gate contacts alternate sides; the
# poly block between them joins all four gates.
set x_drive 0.8
set pu [mos XPU $pfet $x_drive 2.53 {w 1.0 l 0.15 nf 2 viagate 0}]
set pd [mos XPD $nfet $x_drive 5.34 {w 2.0 l 0.15 nf 2 viagate 0}]
rect poly [expr {$x_drive - 0.405}] 3.515 [expr {$x_drive + 0.405}] 4.23
rect poly [expr {$x_drive - 0.315}] 4.105 [expr {$x_drive + 0.315}] 4.265
rect poly [expr {$x_drive - 0.315}] 3.105 [expr {$x_drive + 0.315}] 3.255
lassign [dict get $pu sd] up_drain1 up_source up_drain2
lassign [dict get $pd sd] down_drain1 down_source down_drain2

# ------------------------------------------------------------ predriver
set x_pre 2.15
set pi [mos XPI $pfet $x_pre 2.68  {w 1.3  l 0.15 nf 1 viagate 0 botc 0}]
set ni [mos XNI $nfet $x_pre 4.665 {w 0.65 l 0.15 nf 1 viagate 0 topc 0}]
rect poly [expr {$x_pre - 0.165}] 3.485 [expr {$x_pre + 0.815}] 4.23
set x_in [expr {$x_pre + 0.65}]
polycon $x_in 3.85
lassign [dict get $pi sd] pre_drain pre_source

# ------------------------------------------------------------ supplies
foreach {x y1 y2} [list $up_source 1.31 2.03  $pre_source 1.31 2.03 \
                        $down_source 6.34 6.91  $pre_source 4.99 6.91] {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# ------------------------------------------------------------ LIFT_B
mcon [lindex [dict get $pd gate] 0] 4.065
rect m1 [expr {$pre_drain - 0.115}] 3.33 [expr {$pre_drain + 0.115}] 4.34
wire m1 0.23 [lindex [dict get $pd gate] 0] 4.065 $pre_drain 4.065

# ------------------------------------------------------------ RVSS
foreach x [list $down_drain1 $down_drain2] {
    via1 $x 2.53
    via1 $x 5.34
    wire m2 0.28 $x 2.53 $x 5.34
}
wire m2 0.28 $down_drain1 2.53 $down_drain2 2.53
wire m2 0.28 $down_drain1 5.34 $down_drain2 5.34
wire m2 0.28 $down_drain1 5.34 $down_drain1 $height

# ------------------------------------------------------------ REF_EN
via1 $x_in 3.85
wire m2 0.28 $x_in 3.85 $x_in $height

# ------------------------------------------------------------ ports
pin VDD    m1 [expr {$width / 2}] 1.07
pin VSS    m1 [expr {$width / 2}] 7.15
pin RVSS   m2 $down_drain1 [expr {$height - 0.2}]
pin REF_EN m2 $x_in [expr {$height - 0.2}]

finish_block rvss_switch
quit -noprompt
