# ---------------------------------------------------------------------------
# sense_amp.tcl    StrongARM, SR latch and output, two bitcells wide
# ---------------------------------------------------------------------------

source layout/common.tcl
source layout/pitch.tcl

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set width [expr {2 * $cell_width}]

start_block sense_amp

# The block hangs below y = 0, where the RBLs enter. It is drawn about x = 4
# and moved to the centre of the slice. X gives the mirror image about that
# line for the devices of side R.
centre_block

# mcon on a generator gate pad, metal 1 down or up to a metal 2 line
proc stub {x y_pad y_line} {
    mcon $x $y_pad
    wire m1 0.23 $x $y_pad $x $y_line
    via1 $x $y_line h
}

# metal 1 to metal 3 on a source or drain strip
proc up3 {x y} {
    via1 $x $y v
    via2 $x $y v
}

# ------------------------------------------------------------ crossings
# Every net of one half has its mirror image in the other half, so that
# both halves see the same capacitance. Where a pair must cross, it does so
# once, in a small square on the centre line: one net runs through on metal 2
# and its partner on local interconnect, and both end in the same contact
# stacks. The stacks are drawn tall on metal 2 to hide the centre of the
# square from metal 2 lines further out.
proc corner {x y} {
    rect li [expr {$x - 0.17}] [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    mcon $x $y 1
    via1 $x $y v
}
proc cross {left right low high} {
    global centre
    set middle [expr {($low + $high) / 2.0}]
    foreach x [list $left $right] {
        foreach y [list $low $high] {corner $x $y}
        rect m2 [expr {$x - 0.13}] [expr {$middle + 0.07}] [expr {$x + 0.13}] $high
        rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$middle - 0.07}]
    }
    wire m2 0.26 $left $high $centre $high
    wire m2 0.14 $centre $high $centre $low
    wire m2 0.26 $centre $low $right $low
    rect li [expr {$right - 0.085}] [expr {$middle - 0.085}] [expr {$right + 0.085}] $high
    rect li [expr {$left - 0.085}] [expr {$middle - 0.085}] [expr {$right + 0.085}] [expr {$middle + 0.085}]
    rect li [expr {$left - 0.085}] $low [expr {$left + 0.085}] [expr {$middle + 0.085}]
}

# ------------------------------------------------------------ top rail and tail
rect m1 $left -0.48 $right 0
tap p [expr {$left + 0.2}] [expr {$right - 0.2}] -0.24
rect m3 -1.17 -1.05 9.17 -0.75

# The tail lies across the centre line with a gate contact at each end. SAE
# comes down to them outside the width of the crossings below, which would
# otherwise face the SAE contacts on metal 2.
mos_turned XTAIL $nfet $centre -1.17 {w 0.5 l 0.15 nf 1 topc 1 botc 1 viagate 0}
foreach side {L R} {
    mcon [X 3.475] -1.17 1
    xwire m1 0.23 3.0 -1.17 3.475 -1.17
    xwire m1 0.23 3.0 -1.17 3.0 -0.9
    via1 [X 3.0] -0.9 v
    via2 [X 3.0] -0.9 v
}
wire m1 0.23 $centre -0.95 $centre -0.48
wire m1 0.23 $centre -1.39 $centre -2.1

# ------------------------------------------------------------ input pair
# Cross-quad: XINL is the left finger of the upper row and the right finger
# of the lower row, XINR the other two. TAIL is the shared middle contact.
# The dummies at the row ends have gate, source and drain on VSS.
mos XQ1 $nfet $centre -3.1 {w 2.0 l 0.75 nf 2 botc 0 viagate 0}
mos XQ2 $nfet $centre -6.35 {w 2.0 l 0.75 nf 2 topc 0 viagate 0}
rect m1 3.93 -5.35 4.07 -4.1
foreach side {L R} {
    mos XDUM1$side $nfet [X 1.87] -3.1 {w 2.0 l 0.75 nf 1 topc 0}
    mos XDUM2$side $nfet [X 1.87] -6.35 {w 2.0 l 0.75 nf 1 botc 0}
    xrect m1 1.235 -5.35 2.505 -4.1
    via1 [X 1.3] -4.65
    via1 [X 1.3] -0.24
    xwire m2 0.26 1.3 -0.24 1.3 -4.65
}

# inputs, upper row from above and lower row from below
foreach side {L R} {
    mcon [X 3.3] -1.825
    xwire m1 0.23 2.0 -1.825 3.3 -1.825
    via1 [X 2.0] -1.825 h
    xwire m2 0.26 2.0 0 2.0 -8.68
    xwire m2 0.26 2.0 -8.68 3.48 -8.68
    mcon [X 4.52] -7.625
    xrect m1 4.375 -8.16 4.665 -7.51
}
cross 3.48 4.52 -8.68 -8.0

# INL crosses on local interconnect, which carries more capacitance than
# metal 2, so INR is widened beside the right dummies' VSS strap to match.
rect m2 6.13 -4.5 6.24 -3.5

# XL and XR between the rows
foreach side {L R} {
    xwire m1 0.23 2.96 -4.1 2.96 -4.4
    via1 [X 2.96] -4.4
    xwire m2 0.26 2.96 -4.4 3.4 -4.4
    xwire m1 0.23 5.04 -5.35 5.04 -5.08
    via1 [X 5.04] -5.08
    xwire m2 0.26 4.6 -5.08 5.04 -5.08
}
cross 3.4 4.6 -5.08 -4.4

# XR crosses on local interconnect. XL takes the difference back as a metal 1
# stub beside the left dummies' VSS block.
rect m1 2.645 -4.62 2.96 -4.24

# ------------------------------------------------------------ latch
mos XNR $nfet 2.565 -9.9 {w 2.0 l 0.50 nf 1 topc 0 botc 0}
mos XNL $nfet 5.435 -9.9 {w 2.0 l 0.50 nf 1 topc 0 botc 0}
rect m1 2.845 -8.9 3.075 -7.35
rect m1 4.925 -8.9 5.155 -7.35

# latch and reset PMOS
foreach side {L R} {
    mos XP$side $pfet [X 5.435] -12.7 {w 1.0 l 0.15 nf 1 topc 0 botc 0}
    mos XR$side $pfet [X 6.45] -12.62 {w 0.84 l 0.15 nf 1 botc 0 viagate 0}
    mos XRX$side $pfet [X 7.45] -12.41 {w 0.42 l 0.15 nf 1 botc 0 viagate 0}
    xrect poly 6.285 -12.045 8.115 -11.715
    xrect li 6.45 -11.965 7.95 -11.795
    # SAE rises on metal 1 and changes to metal 2 only above the output
    # crossing, which would otherwise see the SAE lines from the side.
    polycon [X 7.95] -11.88
    xwire m1 0.23 7.95 -11.88 7.95 -10.8
    via1 [X 7.95] -10.8 v
    xwire m2 0.26 7.95 -10.8 7.95 -0.9
    via2 [X 7.95] -0.9 h
    foreach {x bottom} {5.215 -13.2 6.67 -13.04 7.67 -12.62} {
        xrect m1 [expr {$x - 0.115}] -13.465 [expr {$x + 0.115}] $bottom
    }
    up3 [X 5.04] -10.1
    up3 [X 7.23] -12.41
    xwire m3 0.3 5.04 -10.1 7.23 -10.1
    xwire m3 0.3 7.23 -10.1 7.23 -12.41
}

# Cross-coupling: each output joins its drains on the near side and runs on
# metal 1 to the lower corner of the crossing; its gate column on the far
# side reaches the upper corner in poly. OUTL crosses on metal 1, OUTR on
# local interconnect.
foreach side {L R} {
    xrect m1 5.54 -12.2 5.945 -10.9
    xrect m1 5.54 -12.2 6.345 -11.97
    xwire m1 0.23 4.6 -11.94 5.7 -11.94
    xrect poly 2.49 -12.2 2.64 -11.03
    xrect poly 2.49 -11.255 2.815 -11.03
    xrect poly 2.815 -11.255 3.4 -11.105
    polycon [X 3.4] -11.18
    xrect m1 3.255 -11.33 3.545 -11.03
    xrect li 3.23 -12.025 3.57 -11.815
    mcon [X 3.4] -11.94 1
}
wire m1 0.23 3.4 -11.18 $centre -11.18
wire m1 0.23 $centre -11.18 $centre -11.94
wire m1 0.23 $centre -11.94 4.6 -11.94
rect li 4.515 -11.56 4.685 -11.18
rect li 3.315 -11.645 4.685 -11.475
rect li 3.315 -11.94 3.485 -11.56

# OUTR's crossing on local interconnect and its coupling to SB in the SR
# latch outweigh OUTL's side, so OUTL's lower corner pad is drawn longer.
rect li 4.43 -12.4 4.77 -11.815

# OUTL and OUTR down to the output inverters
foreach side {L R} {
    up3 [X 6.23] -13.0
    xwire m3 0.3 6.23 -13.1 8.45 -13.1
    xwire m3 0.3 8.45 -13.1 8.45 -15.88
}

# VDD rail between the core and the SR latch
rect m1 -1.17 -13.945 9.17 -13.465
tap n -0.97 8.97 -13.705
rect nwell -1.17 -16.1 9.17 -11.535

# ------------------------------------------------------------ output inverters, SR latch and Q driver
mos XQIP  $pfet 2.2 -14.72 {w 0.42 l 0.15 nf 2 viagate 0}
mos XQBP  $pfet 4.0 -14.72 {w 0.42 l 0.15 nf 2 viagate 0}
mos XQIN  $nfet 2.2 -18.27 {w 0.64 l 0.15 nf 2 viagate 0}
mos XQBN  $nfet 4.0 -18.27 {w 0.64 l 0.15 nf 2 viagate 0}
mos XOP   $pfet 5.6 -15.14 {w 1.26 l 0.15 nf 1 topc 0 botc 0}
mos XON   $nfet 5.6 -18.27 {w 0.64 l 0.15 nf 1 topc 0 botc 0}
foreach side {L R} {
    mos XD${side}P $pfet [X 8.0] -14.93 {w 0.84 l 0.15 nf 1 topc 0 botc 0}
    mos XD${side}N $nfet [X 8.0] -18.7 {w 1.5 l 0.15 nf 1 topc 0 botc 0}
    xrect poly 7.925 -15.35 8.075 -17.95
    xrect poly 8.0 -15.955 8.45 -15.805
    polycon [X 8.45] -15.88
    via1 [X 8.45] -15.88 h
    via2 [X 8.45] -15.88 v
    xrect m1 7.665 -17.95 7.895 -15.35
    xrect m1 8.105 -14.51 8.335 -13.945
    xrect m1 8.105 -20.195 8.335 -19.45
    up3 [X 7.78] -16.55
    xwire m3 0.3 7.78 -16.55 7.78 -23.45
}
foreach x {1.96 2.44 3.76 4.24} {
    rect poly [expr {$x - 0.075}] -14.93 [expr {$x + 0.075}] -17.95
}
rect poly 5.525 -15.77 5.675 -17.95
rect poly 5.6 -16.405 6.2 -16.255
polycon 6.2 -16.33
via1 6.2 -16.33 h
rect m1 5.265 -17.95 5.495 -15.77
foreach x {1.72 2.68 3.52 4.48} {
    rect m1 [expr {$x - 0.115}] -14.51 [expr {$x + 0.115}] -13.945
}
rect m1 5.705 -14.51 5.935 -13.945
foreach x {2.68 4.48 5.82} {
    rect m1 [expr {$x - 0.115}] -20.195 [expr {$x + 0.115}] -18.59
}
stub 1.96 -15.25 -16.78
stub 3.76 -15.25 -17.23
stub 2.44 -17.675 -16.33
stub 4.24 -17.675 -15.88
foreach {p n} {2.2 1.72 4.0 3.52} {
    up3 $p -14.72
    wire m3 0.3 $p -14.72 $p -17.4
    wire m3 0.3 $n -17.4 $p -17.4
    wire m3 0.3 $n -17.4 $n -18.27
    up3 $n -18.27
}
via2 2.2 -15.88 h
via2 4.0 -16.33 h
wire m2 0.26 2.2 -15.88 4.24 -15.88
wire m2 0.26 2.44 -16.33 6.2 -16.33
wire m2 0.26 0.9 -16.78 1.96 -16.78
wire m2 0.26 2.9 -17.23 3.76 -17.23
via2 0.9 -16.78 h
via2 2.9 -17.23 h

# VSS rail between the SR latch and the set and reset gates
rect m1 -1.17 -20.195 9.17 -19.715
tap p -0.97 8.97 -19.955

# ------------------------------------------------------------ set and reset gates
mos XSN  $nfet 1.2 -21.08 {w 0.64 l 0.15 nf 4 viagate 0}
mos XRN  $nfet 4.2 -21.08 {w 0.64 l 0.15 nf 4 viagate 0}
mos XSP  $pfet 1.2 -24.59 {w 0.84 l 0.15 nf 4 viagate 0}
mos XRP  $pfet 4.2 -24.59 {w 0.84 l 0.15 nf 4 viagate 0}
mos XSBN $nfet 6.6 -20.97 {w 0.42 l 0.15 nf 1 topc 0 botc 0}
mos XSBP $pfet 6.6 -24.38 {w 0.42 l 0.15 nf 1 topc 0 botc 0}
foreach x {0.48 0.96 1.44 1.92 3.48 3.96 4.44 4.92} {
    rect poly [expr {$x - 0.075}] -21.4 [expr {$x + 0.075}] -24.17
}
rect poly 6.525 -21.18 6.675 -24.17
rect poly 6.6 -23.075 7.1 -22.925
polycon 7.1 -23.0
via1 7.1 -23.0 h
rect m1 6.265 -24.17 6.495 -21.18
via1 6.38 -22.55 h
foreach x {0.24 2.16 3.24 5.16 6.82} {
    rect m1 [expr {$x - 0.115}] -20.76 [expr {$x + 0.115}] -20.195
}
foreach x {0.72 3.72 6.82} {
    rect m1 [expr {$x - 0.115}] -25.575 [expr {$x + 0.115}] -24.59
}

# input lines, from DR at the top to DL at the bottom
stub 0.48 -21.675 -22.1
stub 1.44 -21.675 -23.0
stub 0.96 -23.85 -22.55
stub 1.92 -23.85 -23.45
stub 3.48 -21.675 -23.45
stub 4.44 -21.675 -23.0
stub 3.96 -23.85 -22.55
stub 4.92 -23.85 -22.1
wire m2 0.26 0.22 -22.1 4.92 -22.1
wire m2 0.26 0.96 -22.55 6.38 -22.55
wire m2 0.26 -0.6 -23.0 7.1 -23.0
wire m2 0.26 1.92 -23.45 7.78 -23.45
via2 0.22 -22.1 h
via2 7.78 -23.45 h

# SP, RP, SB and RB
foreach {x0 out n} {1.2 SB 0.9 4.2 RB 2.9} {
    foreach k {-2 0 2} {via1 [expr {$x0 + $k * 0.48}] -24.3 h}
    wire m2 0.26 [expr {$x0 - 0.96}] -24.3 [expr {$x0 + 0.96}] -24.3
    set p [expr {$x0 + 0.48}]
    up3 $p -24.79
    wire m3 0.3 $p -24.79 $p -21.9
    wire m3 0.3 $x0 -21.9 $p -21.9
    wire m3 0.3 $x0 -21.9 $x0 -19.8
    up3 $x0 -21.08
    wire m3 0.3 $n -19.8 $x0 -19.8
    wire m3 0.3 $n -19.8 $n [expr {$out eq "SB" ? -16.78 : -17.23}]
}

# VDD rail at the bottom
rect m1 -1.17 -26.055 9.17 -25.575
tap n -0.97 8.97 -25.815
rect nwell -1.17 -26.2 9.17 -23.5

# supply straps
# The VDD strap starts above the rail, level with the VSS strap on the other
# side, so that both outputs pass the same metal on their way down.
foreach {x y1 y2} {-0.92 -0.24 -19.955 8.92 -13.705 -25.815} {
    via1 $x $y1
    via1 $x $y2
    wire m2 0.26 $x $y1 $x $y2
}
wire m2 0.26 8.92 -12.8 8.92 -13.705

# ------------------------------------------------------------ ports and probed nets
pin INL  m2 2.0  -0.2
pin INR  m2 6.0  -0.2
pin SAE  m3 -0.8 -0.9
pin SIDE m2 -0.4 -23.0
pin Q    m1 5.38 -16.9
pin VDD  m1 4.0  -13.705
pin VSS  m1 4.0  -0.24
probe DL  m1 7.78 -16.9
probe DR  m1 0.22 -16.9
probe QI  m2 3.0  -15.88
probe QBI m2 5.0  -16.33

finish_block sense_amp
quit -noprompt
