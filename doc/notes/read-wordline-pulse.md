# Read wordline pulse and SAE from a read-stack replica

The read wordline no longer ends at SAE. PRE_B, taken back from the far end
of its line, starts both the wordline enable and a copy of the cell's read
stack (two 0.42 um NMOS, the lower one held on) that discharges a 1 um2 MOS
capacitor. The enable ends when that node has fallen to about 1 V and, in
any case, no earlier than three loaded inverter stages after PRE_B. SAE
follows six stages after the end, each loaded about as heavily as the
control gate, the enable driver and the decoder stage that it stands for,
so SAE rises after the wordline has fallen at the array. This replaces the
chain of three long-channel stages described in the note on SAE delay
tracking.

The replica alone did not hold at ff_hot. The decoder passes an enable
pulse of less than about 0.2 ns only in part, and at ff_hot the replica
ended the pulse at 0.16 to 0.18 ns: dv_read1 fell to -36 mV and 89 mV for
two capacitor sizes, while tt and ss_cold still read at 170 to 260 mV
(one-pair top, schematic, run in ngspice directly). The three stages that
set the shortest pulse track the decoder better than the replica does,
because both slow down with temperature, and at the present sizes they set
the pulse at every corner but fs_cold, where slow NMOS devices lengthen the
replica.

The wordline at the array, from rise to fall at half supply, and SAE after
the fall (read bench, 8-pair top, schematic):

| Corner | Wordline pulse (ns) | SAE after the wordline fall (ns) | dv_read1 (mV) |
|---|---|---|---|
| tt | 0.25 | 0.13 | 399 |
| ss_cold | 0.41 | 0.24 | 369 |
| ff_hot | 0.16 | 0.10 | 318 |
| fs_cold | 0.29 | 0.18 | 281 |
| sf_hot | 0.27 | 0.16 | 393 |

The table is from the schematic. On the extracted slice the wordline load
grew, and the guard stages' MOS loads were lengthened from 0.8 um to 1.3 um
(note on read energy, section 7). The crossing at ff, 1.62 V, 85 C sets
their length: there the cell current falls with the supply faster than the
guard slows, and dv_read1 was 5.8 mV with 1.0 um loads.

The three guard stages were later replaced by a copy of the decoder's path
to a wordline, described in the note on the read wordline cut short.
