# ---------------------------------------------------------------------------
# reference.tcl    charge-share reference, two bitcells wide
# ---------------------------------------------------------------------------

source layout/common.tcl
source layout/pitch.tcl

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set width  [expr {2 * $cell_width}]
set height 7.58

start_block reference

# The block is drawn about x = 4 and moved to the centre of the slice. The
# right half is the mirror image of the left one, so both RBLs see the same
# share switch, capacitor and wiring.
centre_block

# ------------------------------------------------------------ rails and wells
rect m1 $left 0 $right 0.48
tap p [expr {$left + 0.2}] [expr {$right - 0.2}] 0.24
rect m1 $left 1.96 $right 2.44
tap n [expr {$left + 0.2}] [expr {$right - 0.2}] 2.2
rect nwell $left 1.815 $right 4.1
rect m1 $left 7.1 $right $height
tap p [expr {$left + 0.2}] [expr {$right - 0.2}] 7.34

# ------------------------------------------------------------ local PREDIS
set drain [expr {$centre - 0.22}]
set source [expr {$centre + 0.22}]
mos XDIP $pfet $centre 3.21 {w 0.42 l 0.15 nf 1 topc 0 botc 0}
mos XDIN $nfet $centre 6.11 {w 0.42 l 0.15 nf 1 topc 0 botc 0}
rect poly [expr {$centre - 0.075}] 3.45 [expr {$centre + 0.075}] 5.87
rect poly $centre 4.285 [expr {$centre + 0.46}] 4.435
polycon [expr {$centre + 0.46}] 4.36
via1 [expr {$centre + 0.46}] 4.36 h
via2 [expr {$centre + 0.46}] 4.36 v
rect m1 [expr {$drain - 0.115}] 3.42 [expr {$drain + 0.115}] 5.9
rect m1 [expr {$source - 0.115}] 6.32 [expr {$source + 0.115}] 7.1
rect m1 [expr {$source - 0.115}] 2.44 [expr {$source + 0.115}] 3.0
via1 $drain 3.21
via1 $drain 1.665 h
wire m2 0.26 $drain 1.665 $drain 3.21
wire m1 0.23 [expr {$centre - 0.25}] 1.665 [expr {$centre + 0.25}] 1.665

# ------------------------------------------------------------ share gate, switch and capacitor
foreach side {L R} {
    # share gate
    mos X${side}N $nfet [X 1.2] 6.22 {w 0.64 l 0.15 nf 3 viagate 0}
    mos X${side}P $pfet [X 1.2] 3.21 {w 0.42 l 0.15 nf 3 viagate 0}
    foreach g {0.72 1.2 1.68} {
        xrect poly [expr {$g - 0.075}] 3.45 [expr {$g + 0.075}] 5.87
    }
    foreach x {0.48} {xrect m1 [expr {$x - 0.115}] 6.54 [expr {$x + 0.115}] 7.1}
    foreach x {0.48 1.44} {xrect m1 [expr {$x - 0.115}] 2.44 [expr {$x + 0.115}] 3.0}

    # SHB_L and SHB_R
    via1 [X 0.96] 3.21 h
    via1 [X 1.92] 3.21 h
    via1 [X 1.92] 6.22 h
    xwire m2 0.26 0.96 3.21 2.25 3.21
    xwire m2 0.26 1.92 6.22 2.25 6.22
    xwire m2 0.26 2.25 3.21 2.25 6.22
    xwire m1 0.23 2.25 3.74 3.0 3.74
    via1 [X 2.25] 3.74 h

    # gate inputs
    # LFT_EN and RGT_EN run on separate lines, so their contacts are the one
    # place where the halves differ.
    polycon [X 0.72] 4.36
    via1 [X 0.72] 4.36 h
    via2 [X 0.72] 4.36 v
    mcon [X 1.68] 5.625
    via1 [X 1.68] 5.625 h
    via2 [X 1.68] 5.625 v
    if {$side eq "L"} {
        mcon [X 1.2] 3.74
        via1 [X 1.2] 3.74 h
        via2 [X 1.2] 3.74 v
    } else {
        polycon [X 1.2] 4.98
        via1 [X 1.2] 4.98 h
        via2 [X 1.2] 4.98 v
    }

    # share switch
    mos X${side}SW $pfet [X 3.0] 3.21 {w 0.42 l 0.15 nf 1 botc 0}
    via1 [X 2.78] 3.21
    via1 [X 3.22] 3.21
    xwire m2 0.26 2.78 3.21 2.78 $height

    # discharge and capacitor
    mos X${side}DIS $nfet [X 3.0] 1.18 {w 0.42 l 0.15 nf 1 botc 0 viagate 0}
    mos X${side}CAP $nfet [X 1.6] 1.07 {w 0.64 l 0.50 nf 1 botc 0}
    foreach x {1.205 1.995 2.78} {xrect m1 [expr {$x - 0.115}] 0.48 [expr {$x + 0.115}] 0.97}
    xrect li 3.0 1.58 3.835 1.75
    mcon [X 3.75] 1.665
    xrect m1 3.105 1.39 3.335 1.78
    xwire m1 0.23 1.6 1.665 3.22 1.665
    via1 [X 3.22] 1.665 h
    xwire m2 0.26 3.22 1.665 3.22 3.21

    # VSS strap between the rails
    via1 [X 0.2] 0.24
    via1 [X 0.2] 7.34
    xwire m2 0.26 0.2 0.24 0.2 7.34
}

# ------------------------------------------------------------ control lines and ports
foreach {name y} {LFT_EN 3.74 PRE_B 4.36 RGT_EN 4.98 C_SHARE 5.625} {
    rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    pin $name m3 [expr {$left + 0.3}] $y
}
pin VDD m1 $centre 2.2
pin VSS m1 $centre 7.34
pin RBL_L m2 2.78 [expr {$height - 0.2}]
pin RBL_R m2 [expr {8.0 - 2.78}] [expr {$height - 0.2}]

finish_block reference
quit -noprompt
