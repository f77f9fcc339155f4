# Read wordline cut short at fast transistors and 1.62 V

At ff, 1.62 V the read bench fails (signoff sim of the read bench through
benches/crossings/crossings.toml, extracted slice, commit 4450198, 26
December 2026):

| Crossing | Read errors | dv_read0 (mV) | dv_read1 (mV) |
|---|---|---|---|
| ff, 1.62 V, -40 C, R and C low | 15 | 132.4 | -80.4 |
| ff, 1.62 V, 85 C | 0 | 144.8 | 56.4 |

Every miss is a read of 1 that reads 0. The same runs at 1.4 V gave 16
errors at 85 C and stopped without an access figure at -40 C, where 19 reads
failed.

The wordline end did not track the decoder. The SAE delay ended the read
wordline at WLOFF = NOR(WLON, MINB): WLON from a copy of the cell's read
stack started by RUN, and MINB three loaded inverters after RUN. Both are
set by NMOS devices, while the decoder's path from its enable to the
wordline rises through two hvt PMOS drivers (the predecode driver and the
wordline driver). At ff, 1.62 V and -40 C that path takes 0.44 ns, as long
as at ss_cold (decoder block bench), while the replica ended the enable
0.34 ns after RUN against 0.54 ns at ss_cold. The enable was then high for
0.32 ns, and the decoder passed it only in part: on the one-pair top the
wordline peaked at 0.95 V of 1.62 V and the read-1 bitline stayed above the
reference. At 85 C the wordline peaked at 1.23 V.
