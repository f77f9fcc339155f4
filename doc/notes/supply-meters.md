# Supply meters of the bench tops

Each generated top feeds its block groups from VDD through one resistor of
0.1 ohm a group: input latches and their clock, decoders, control with the
SAE delay, precharge, reference, RVSS switches, sense amplifiers, write
drivers and the array (the tile inside the slice and the cells outside it).
The benches take each group's current from the drop across its resistor,
(V(VDD) - V(VDD_group)) / 0.1, which the read bench writes beside the
macro's supply current and the leakage bench averages over its idle window.
The drop stays below 0.5 mV at the largest group current of a read (4.1 mA
in the RVSS switches, read bench, tt, schematic).

The plan asked for a zero-volt source in each place. With nine of them the
operating point of the 16x16 top failed: dynamic gmin stepping failed at tt
and 1.8 V, after which true gmin stepping ran for more than 10 minutes, and
at 1.4 V the transient stopped 34 ps in on a time step too small (read bench
deck, tt, schematic, run directly in ngspice). Loosening abstol to 1e-10 or
1e-8 did not help, and source stepping (gminsteps=0) converged to a state
drawing 1.5 mA. The same top with the resistors converged by dynamic gmin
stepping in 3 s, as the first cut with one supply source did.

The resistor adds no unknown to the matrix, and its current is the sum of
the group's device currents in the last linear solve, the same as a source's
branch current would be. read_check.tcl fails a run whose groups do not add
up to the macro's supply current within 0.005 pJ or 0.2% in every read
cycle, so a device left outside every group, or a meter value changed in the
generator but not in the benches, is caught.
