# Start of the whole macro run

A full read of the 32 by 32 macro (make macro-read) took 1 h 43 min at sf,
1.62 V, -40 C with every cell started by two .ic nodes, 2,080 in all, and
a profile of its operating point put most of that time in ngspice's
handling of the forced nodes, which walks every node of the circuit for
each of them at every load. At ss_cold the operating point converges
directly and the run took 32 minutes. At sf, ff_hot and fs_cold the first
pass fails and dynamic gmin stepping follows.

## 1 Runs

Every run below is the design of commit c40c21a, read at sf, 1.62 V, -40 C
through benches/macro/macro_read.seq, alone on one core but beside three to
five other simulations on the eight cores.

| Start state | Forced nodes | Wall time | Peak memory | Run |
|---|---|---|---|---|
| .ic on both nodes of every cell and output latch | 2,080 | 1 h 43 min | 9 to 11 GB | make macro-read before commit 89d23b6, as recorded in the notes on signoff and the tools |
| .ic on one node of each | 1,040 | 1 h 25 min | 8.2 GB | make macro-read of commit b7fb7cf |
| Bench switches on the same 1,040 nodes, open from 0.3 ns | none | 1 h 07 min | 10.7 GB | the run deck of that run with its .ic lines replaced, in ngspice directly |
| The same with the option noopiter (gmin stepping from the start) | none | 1 h 06 min | 10.7 GB | as above |

At ss_cold the one-node .ic took the run from 31 min 47 s to 30 min 57 s
(make macro-read of commits 731c8de and b7fb7cf).

The switches give the same start state as .ic on the nodes compared (both
nodes of one cell of pair 0, the output latch of pair 3 and SIDE_S, in the
operating points of the macro window top at sf, 1.62 V, -40 C), and the
window top's operating point took 10.7 s of analysis against 186.8 s with
.ic.

## 2 What remains

A profile of the switch run during its first 45 minutes (perf, 15 s)
showed 61% of the time in string comparison and most of the rest in one
routine of ngspice itself, while the run held no solution yet. The time
goes into reading and expanding the netlist, which grows faster than the
netlist: the macro window (16 slices and 128 cells) loads in about 7
minutes, the whole macro (16 slices and 1,024 cells) in about 45. gmin
stepping then took about 10 minutes with the switches, against about
30 with 1,040 .ic nodes, and the transient about 10.

## 3 Change

The whole macro's deck starts its cells and output latches from bench
switches (netlist/sacrbl_start.sp, typed out by scripts/gen_netlist.tcl).
A switch on a misspelt node would make a new node and leave the cell
unset without a warning, where .ic warns, so the same names are typed out
by one procedure for both and are checked in every CI run through the .ic
start states of the other benches. The benches in CI keep .ic on one node
of each latch, where the forced nodes number 33 to 264 and cost little.
The option noopiter saved nothing and is not used.
