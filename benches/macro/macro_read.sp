* macro read bench: 64x16 macro, 32x32 array, writes and reads of both sides
* ---------------------------------------------------------------------------
* macro_read.sp    whole-macro write and read bench
* ---------------------------------------------------------------------------

.include $ROOT/netlist/slice.sp
.include $ROOT/netlist/pair32.sp
.include $ROOT/netlist/sacrbl.sp
.include $ROOT/netlist/sacrbl_start.sp
.include $ROOT/benches/stim/macro_read_stim.sp

.param vb={vdd}
.param wire_scale=1

* supplies: macro and bench
Vmacro VDD VSS {vdd}
Vbench VB  VSS {vb}
Vground VSS 0 0

* macro
XDUT CLK RE WE RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS sacrbl

* outputs into kit cells
XLQ0  Q0  VSS VSS VB VB QB0  sky130_fd_sc_hd__buf_2
XLQ1  Q1  VSS VSS VB VB QB1  sky130_fd_sc_hd__buf_2
XLQ2  Q2  VSS VSS VB VB QB2  sky130_fd_sc_hd__buf_2
XLQ3  Q3  VSS VSS VB VB QB3  sky130_fd_sc_hd__buf_2
XLQ4  Q4  VSS VSS VB VB QB4  sky130_fd_sc_hd__buf_2
XLQ5  Q5  VSS VSS VB VB QB5  sky130_fd_sc_hd__buf_2
XLQ6  Q6  VSS VSS VB VB QB6  sky130_fd_sc_hd__buf_2
XLQ7  Q7  VSS VSS VB VB QB7  sky130_fd_sc_hd__buf_2
XLQ8  Q8  VSS VSS VB VB QB8  sky130_fd_sc_hd__buf_2
XLQ9  Q9  VSS VSS VB VB QB9  sky130_fd_sc_hd__buf_2
XLQ10 Q10 VSS VSS VB VB QB10 sky130_fd_sc_hd__buf_2
XLQ11 Q11 VSS VSS VB VB QB11 sky130_fd_sc_hd__buf_2
XLQ12 Q12 VSS VSS VB VB QB12 sky130_fd_sc_hd__buf_2
XLQ13 Q13 VSS VSS VB VB QB13 sky130_fd_sc_hd__buf_2
XLQ14 Q14 VSS VSS VB VB QB14 sky130_fd_sc_hd__buf_2
XLQ15 Q15 VSS VSS VB VB QB15 sky130_fd_sc_hd__buf_2

.options klu
.tran 200p {tstop} 0 1n

.control
save v(vdd) v(clk) v(xdut.sae) i(vmacro)
+ v(xdut.vdd_latch) v(xdut.vdd_dec) v(xdut.vdd_ctl) v(xdut.vdd_pre) v(xdut.vdd_ref)
+ v(xdut.vdd_sw) v(xdut.vdd_sa) v(xdut.vdd_wd) v(xdut.vdd_array)
+ v(xdut.pre_b) v(xdut.c_share) v(xdut.rwl_en) v(xdut.done) v(xdut.side_s) v(xdut.lft_en)
+ v(xdut.xp0.xsl.xsa_dl) v(xdut.xp0.xsl.xsa_dr) v(xdut.xp0.xsl.xsa_qi)
+ v(xdut.xp15.xsl.xsa_dl) v(xdut.xp15.xsl.xsa_dr) v(xdut.xp15.xsl.xsa_qi)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl9) v(xdut.rwl30) v(xdut.rwl31)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r) v(xdut.xp1.rbl_l) v(xdut.xp1.rbl_r) v(xdut.xp2.rbl_l) v(xdut.xp2.rbl_r) v(xdut.xp3.rbl_l) v(xdut.xp3.rbl_r)
+ v(xdut.xp4.rbl_l) v(xdut.xp4.rbl_r) v(xdut.xp5.rbl_l) v(xdut.xp5.rbl_r) v(xdut.xp6.rbl_l) v(xdut.xp6.rbl_r) v(xdut.xp7.rbl_l) v(xdut.xp7.rbl_r)
+ v(xdut.xp8.rbl_l) v(xdut.xp8.rbl_r) v(xdut.xp9.rbl_l) v(xdut.xp9.rbl_r) v(xdut.xp10.rbl_l) v(xdut.xp10.rbl_r) v(xdut.xp11.rbl_l) v(xdut.xp11.rbl_r)
+ v(xdut.xp12.rbl_l) v(xdut.xp12.rbl_r) v(xdut.xp13.rbl_l) v(xdut.xp13.rbl_r) v(xdut.xp14.rbl_l) v(xdut.xp14.rbl_r) v(xdut.xp15.rbl_l) v(xdut.xp15.rbl_r)
run

* supply current of each block group, from the drop across its 0.1 ohm meter
let i_latch = (v(vdd) - v(xdut.vdd_latch)) / 0.1
let i_decoder = (v(vdd) - v(xdut.vdd_dec)) / 0.1
let i_control = (v(vdd) - v(xdut.vdd_ctl)) / 0.1
let i_precharge = (v(vdd) - v(xdut.vdd_pre)) / 0.1
let i_reference = (v(vdd) - v(xdut.vdd_ref)) / 0.1
let i_switch = (v(vdd) - v(xdut.vdd_sw)) / 0.1
let i_sense = (v(vdd) - v(xdut.vdd_sa)) / 0.1
let i_write = (v(vdd) - v(xdut.vdd_wd)) / 0.1
let i_array = (v(vdd) - v(xdut.vdd_array)) / 0.1

set wr_singlescale
set wr_vecnames
wrdata macro_read.dat v(vdd) v(clk) v(xdut.sae) i(vmacro)
+ i_latch i_decoder i_control i_precharge i_reference i_switch i_sense i_write i_array
+ v(xdut.pre_b) v(xdut.c_share) v(xdut.rwl_en) v(xdut.done) v(xdut.side_s) v(xdut.lft_en)
+ v(xdut.xp0.xsl.xsa_dl) v(xdut.xp0.xsl.xsa_dr) v(xdut.xp0.xsl.xsa_qi)
+ v(xdut.xp15.xsl.xsa_dl) v(xdut.xp15.xsl.xsa_dr) v(xdut.xp15.xsl.xsa_qi)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl9) v(xdut.rwl30) v(xdut.rwl31)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r) v(xdut.xp1.rbl_l) v(xdut.xp1.rbl_r) v(xdut.xp2.rbl_l) v(xdut.xp2.rbl_r) v(xdut.xp3.rbl_l) v(xdut.xp3.rbl_r)
+ v(xdut.xp4.rbl_l) v(xdut.xp4.rbl_r) v(xdut.xp5.rbl_l) v(xdut.xp5.rbl_r) v(xdut.xp6.rbl_l) v(xdut.xp6.rbl_r) v(xdut.xp7.rbl_l) v(xdut.xp7.rbl_r)
+ v(xdut.xp8.rbl_l) v(xdut.xp8.rbl_r) v(xdut.xp9.rbl_l) v(xdut.xp9.rbl_r) v(xdut.xp10.rbl_l) v(xdut.xp10.rbl_r) v(xdut.xp11.rbl_l) v(xdut.xp11.rbl_r)
+ v(xdut.xp12.rbl_l) v(xdut.xp12.rbl_r) v(xdut.xp13.rbl_l) v(xdut.xp13.rbl_r) v(xdut.xp14.rbl_l) v(xdut.xp14.rbl_r) v(xdut.xp15.rbl_l) v(xdut.xp15.rbl_r)
rusage cputime
.endc

.end
