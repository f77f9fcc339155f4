* characterise: model parameters from one column pair with its periphery
* ---------------------------------------------------------------------------
* characterise.sp    cell current, bitline, reference and timing
* ---------------------------------------------------------------------------

.include $ROOT/netlist/pair16.sp
.include $ROOT/netlist/onepair.sp
.include $ROOT/netlist/onepair_init.sp
.include $ROOT/benches/stim/characterise_stim.sp

.param vb={vdd}
.param wire_scale=1
.param itest=4u

* supplies: macro and bench
Vmacro  VDD VSS {vdd}
Vbench  VB  VSS {vb}
Vground VSS 0 0

XDUT CLK RE WE RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5 D0 Q0 VDD VSS onepair
XLQ0 Q0 VSS VSS VB VB QB0 sky130_fd_sc_hd__buf_2

* Known current out of the left read bitline while it floats in the idle
* cycle 2 (CLK high from 20 to 25 ns), for C_RBL from its slope.
Itest xdut.xp0.rbl_l 0 PWL(0 0 21n 0 21.05n {itest} 24n {itest} 24.05n 0)

.options klu
.tran 20p {tstop} 0 20p

.control
save v(vdd) v(clk) v(xdut.sae) v(xdut.c_share) v(xdut.rwl9) v(q0)
+ v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r)
+ @m.xdut.xp0.xl9.xrd.msky130_fd_pr__nfet_01v8[id]
run
set wr_singlescale
set wr_vecnames
wrdata characterise.dat v(vdd) v(clk) v(xdut.sae) v(xdut.c_share) v(xdut.rwl9) v(q0)
+ v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r)
+ @m.xdut.xp0.xl9.xrd.msky130_fd_pr__nfet_01v8[id]
rusage cputime
.endc

.end
