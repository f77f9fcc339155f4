# Share pulse lost on the drawn slice

With the extracted slice and the wire loads taken from the drawn tile, the
read bench failed every read of 0 at tt and ss_cold (4 and 5 errors,
dv_read0 -15 mV at both), while reads of 1 kept 370 mV. The waveforms showed
C_SHARE peaking at 0.99 V at tt and 0.84 V at ss_cold for about 80 ps, so the
share switches hardly opened and the reference stayed at precharge.

Two loads had grown. C_SHARE now carries 3.9 fF of drawn metal in every
slice besides its lumped line, about 70 fF in all, and PRE_B (5.2 fF a
slice) rose more slowly at the far end. The pulse was the NAND of PRE_B_FAR
and its delayed complement, so a slow PRE_B_FAR ate most of the three-stage
delay before the NAND saw it, and the 2 um driver could not charge the line
within what was left.

Fix: PRE_B_FAR is squared by two inverters before the pulse generator, the
three delay stages take L=0.5 um, and the driver is 8 um over 4 um with a
NAND twice as wide. C_SHARE now swings to the full supply at every corner,
for 0.4 ns at tt and 0.57 ns at ss_cold at half supply, and ends 0.13 ns
(tt) to 0.3 ns (ss_cold) before SAE. dv_read0 is 151 mV at tt and 129 mV
at ss_cold (read bench, extracted slice). A first fix with a 4 um driver and
0.35 um delay stages still peaked at 1.16 V at ss_cold, where dv_read0 was
69 mV.
