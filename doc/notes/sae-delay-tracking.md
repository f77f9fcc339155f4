# SAE delay following PMOS strength

The first SAE chain was a plain inverter chain. Its delay at fs_cold was 0.79
of that at ss_cold, while the read stack, which the chain must track, is
about as slow at fs_cold as at ss_cold.

Fix: each stage pulls its slow node down through a long-channel NMOS (L=1 um)
into an NMOS gate load, so the NMOS sets most of the delay. The ratio rose to
0.84, and to 0.81 after the PMOS devices became hvt. The read-1 swing by SAE at
fs_cold is therefore about 0.87 of that at ss_cold, which the read bench's
dv_read1 row covers.

This chain was later replaced by the read-stack replica described in the
note on the read wordline pulse.
