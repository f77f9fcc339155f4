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
as at ss_cold, while the replica ended the enable 0.34 ns after RUN against
0.54 ns at ss_cold (decoder and SAE delay block benches). The enable was
then high for about 0.32 ns, and the decoder passed it only in part. In the
read bench's written waveforms the wordlines of rows 1, 2, 3 and 9 peaked
at 1.02 to 1.14 V of 1.62 V at -40 C and at 1.29 to 1.34 V at 85 C, and the
read-1 bitline stayed above the reference.

Fix: the SAE delay carries a copy of the decoder's path from its enable to
a wordline, started by RUN with its address inputs held selected, and MINB
is now that replica wordline (WLR) inverted. WLOFF cannot rise before WLR is
half way up, so the end tracks the hvt drivers at every corner, and the
three inverter stages are gone. The predecode stage of the copy is full
size, because the kit's hvt PMOS models differ between 2.5 and 5 um: a
half-size copy rose 0.07 ns early at ff, 1.62 V, -40 C and on time at
ss_cold. The row gate and wordline driver are half size on a quarter of a
wordline, so WLR leads the array's wordlines by about 0.07 ns, which the
seven stages from WLOFF to the wordline's fall cover. A copy on half a
wordline ended the pulse 0.14 ns later at ss_cold than the read-stack
replica had, and one on 11 of 32 columns 0.1 ns later. These comparisons
come from signoff sim of a working one-pair deck that was not kept. The
read-stack replica is kept for a weak cell current.

Full height is taken as within 5% of VDD. The read bench on the mended
circuit (signoff sim through the crossings configuration and the sign-off
configuration, extracted slice, 26 December 2026) gives:

| Corner | Read errors | dv_read0 (mV) | dv_read1 (mV) | Least wordline peak (% of VDD) |
|---|---|---|---|---|
| ff, 1.62 V, -40 C, R and C low | 0 | 129.0 | 455.2 | 97.3 |
| ff, 1.62 V, 85 C | 0 | 141.4 | 464.4 | 97.7 |
| ss_cold | 0 | 76.4 | 420.4 | 100 |

The wordline peaks are the least over rows 1, 2, 3 and 9 in every read,
read from the bench's written waveforms. At
ss_cold the read access stayed at 3.41 ns and the window top's went from
3.99 to 4.01 ns (signoff sim of bench window, ss_cold). At 1.4 V the two
fast crossings read without error (dv_read1 291 and 344 mV).

make crossings of commit af77b6d then read every crossing without error,
at its own supply and at 1.4 V, and the least wordline peak over the nine
crossings at their own supply was 97.3% of VDD (94.5% at 1.4 V, at ff,
-40 C).
