* slice_read bench: one column pair with the macro periphery
* ---------------------------------------------------------------------------
* slice_read.sp    one-pair reads after writes of the opposite value
* ---------------------------------------------------------------------------

.include $ROOT/netlist/slice.sp
.include $ROOT/netlist/pair16.sp
.include $ROOT/netlist/onepair.sp
.include $ROOT/netlist/onepair_init.sp
.include $ROOT/benches/stim/slice_read_stim.sp

.param vb={vdd}
.param wire_scale=1

* supplies: macro and bench
Vmacro VDD VSS {vdd}
Vbench VB  VSS {vb}
Vground VSS 0 0

XDUT CLK RE WE RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5 D0 Q0 VDD VSS onepair
XLQ0 Q0 VSS VSS VB VB QB0 sky130_fd_sc_hd__buf_2

.options klu
.tran 200p {tstop}

.control
save v(vdd) v(clk) v(xdut.sae) i(vmacro) v(q0) v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r)
run
set wr_singlescale
set wr_vecnames
wrdata slice_read.dat v(vdd) v(clk) v(xdut.sae) i(vmacro) v(q0) v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r)
rusage cputime
.endc

.end
