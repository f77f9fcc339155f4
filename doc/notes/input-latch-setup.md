# Input latch setup time of 250 ps at ss_cold

The keeper's clocked NMOS took its gate from the CLK pin while the input stage
used the local inverted clock. At the closing edge the keeper turned on against
a half-written storage node, and the latch bench measured a setup time of
250 ps at ss_cold.

Fix: both clocked stages take their phases from the local pair CLKB and CLKD,
so the keeper closes only after the input stage has opened. Setup fell to
91 ps, and to 151 ps once the PMOS devices were moved to pfet_01v8_hvt
(latch bench, schematic, ss_cold).

The local pair in each latch was later replaced by one clock pair in the
top that clocks every input latch (second attempt of the note on read
energy). The latch bench gives the present setup and hold times.
