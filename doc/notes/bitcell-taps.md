# Butted taps too close to the bitcell gates

The first bitcell (5.17 by 1.15 um) butted its substrate tap against the PDT
sources on the bottom edge, between neighbouring columns, and its well tap
against the PUB source. Magic's full rules keep every tap 0.27 um from a gate
of the other type, across a butted junction too (diff/tap.3). Every gate of
the cell lies 0.145 um from the contact on its shared edge, so the cell alone
failed with nFET-to-P-tap and pFET-to-N-tap faults, beside enclosure
(licon.7) and butted-junction (psd.5b, nsd.5b) faults on the same taps.

Fix: the substrate taps moved to the two top corners of the cell. One sits
where the narrow PGT diffusion leaves a corner free, shared by four cells, and
the other between the read stacks of a pair. The well tap moved to the top
edge above PUT. The Q poly contact below it must keep 0.19 um from the tap and
0.235 um from the PUT diffusion (licon.9), which raised the cell height to
1.27 um. The cell is now 5.205 by 1.27 um and clean alone, in the tile and in
a block of two by two tiles, in both decks.
