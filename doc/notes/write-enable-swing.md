# Write enable short of the supply in the macro

WEN turns on the write drivers of all 16 pairs for the write pulse. In the
macro it carries 162 fF: four gates of each write driver (7.6 fF a pair)
and 40 fF of line.

In a six-cycle run of the macro window top at ss_cold (commit b7fb7cf,
schematic blocks, extracted slice), WEN rose for the whole 1.3 ns of the
write pulse and peaked at 1.45 V of 1.62 V, crossing half supply 3.0 ns
after CLK against 2.33 ns for WWL_EN. The writes of the window still read
back, but the write drivers' pull-downs had less than the pulse to act.

The cause was the 2.0 um PMOS that drives WEN, sized for a line of fewer
pairs, behind a NAND3 with 1.26 um NMOS devices.

The driver is now 5.0 um over 2.5 um, and the NAND3 takes 2.0 um NMOS and
1.26 um PMOS devices. WEN crosses half supply 2.29 ns after CLK, rises in
0.58 ns (10 to 90%) and reaches the supply, and falls in 0.35 to 0.46 ns
(macro window top, ss_cold, same blocks).
