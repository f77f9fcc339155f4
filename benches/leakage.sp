* leakage bench: 16x16 slice idle after writing, clock stopped low
* ---------------------------------------------------------------------------
* leakage.sp    standby current of the bench slice
* ---------------------------------------------------------------------------

.include $ROOT/netlist/slice.sp
.include $ROOT/netlist/pair16.sp
.include $ROOT/netlist/bench16.sp
.include $ROOT/netlist/bench16_init.sp
.include $ROOT/benches/stim/leakage_stim.sp

.param vb={vdd}
.param wire_scale=1
.param tidle=1u
.csparam tfrom={tcycles+tidle-100n}
.csparam tto={tcycles+tidle}

* supplies: macro and bench
Vmacro VDD VSS {vdd}
Vbench VB  VSS {vb}
Vground VSS 0 0

XDUT CLK RE WE RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS bench16

XLQ0 Q0 VSS VSS VB VB QB0 sky130_fd_sc_hd__buf_2
XLQ1 Q1 VSS VSS VB VB QB1 sky130_fd_sc_hd__buf_2
XLQ2 Q2 VSS VSS VB VB QB2 sky130_fd_sc_hd__buf_2
XLQ3 Q3 VSS VSS VB VB QB3 sky130_fd_sc_hd__buf_2
XLQ4 Q4 VSS VSS VB VB QB4 sky130_fd_sc_hd__buf_2
XLQ5 Q5 VSS VSS VB VB QB5 sky130_fd_sc_hd__buf_2
XLQ6 Q6 VSS VSS VB VB QB6 sky130_fd_sc_hd__buf_2
XLQ7 Q7 VSS VSS VB VB QB7 sky130_fd_sc_hd__buf_2

* idle for tidle after the last write cycle
.options klu
.tran 1n {tcycles+tidle}

.control
save i(vmacro) v(vdd) v(xdut.vdd_latch) v(xdut.vdd_dec) v(xdut.vdd_ctl) v(xdut.vdd_pre) v(xdut.vdd_ref)
+ v(xdut.vdd_sw) v(xdut.vdd_sa) v(xdut.vdd_wd) v(xdut.vdd_array)
run
meas tran idle_a avg i(vmacro) from=$&tfrom to=$&tto
let standby_na = -idle_a*1e9
echo "standby_na = $&standby_na"

* standby current of each supply group, from the drop across its 0.1 ohm meter
let i_latch = (v(vdd) - v(xdut.vdd_latch)) / 0.1
let i_decoder = (v(vdd) - v(xdut.vdd_dec)) / 0.1
let i_control = (v(vdd) - v(xdut.vdd_ctl)) / 0.1
let i_precharge = (v(vdd) - v(xdut.vdd_pre)) / 0.1
let i_reference = (v(vdd) - v(xdut.vdd_ref)) / 0.1
let i_switch = (v(vdd) - v(xdut.vdd_sw)) / 0.1
let i_sense = (v(vdd) - v(xdut.vdd_sa)) / 0.1
let i_write = (v(vdd) - v(xdut.vdd_wd)) / 0.1
let i_array = (v(vdd) - v(xdut.vdd_array)) / 0.1
meas tran latch_a avg i_latch from=$&tfrom to=$&tto
meas tran decoder_a avg i_decoder from=$&tfrom to=$&tto
meas tran control_a avg i_control from=$&tfrom to=$&tto
meas tran precharge_a avg i_precharge from=$&tfrom to=$&tto
meas tran reference_a avg i_reference from=$&tfrom to=$&tto
meas tran switch_a avg i_switch from=$&tfrom to=$&tto
meas tran sense_a avg i_sense from=$&tfrom to=$&tto
meas tran write_a avg i_write from=$&tfrom to=$&tto
meas tran array_a avg i_array from=$&tfrom to=$&tto
let standby_latch_na = latch_a*1e9
let standby_decoder_na = decoder_a*1e9
let standby_control_na = control_a*1e9
let standby_precharge_na = precharge_a*1e9
let standby_reference_na = reference_a*1e9
let standby_switch_na = switch_a*1e9
let standby_sense_na = sense_a*1e9
let standby_write_na = write_a*1e9
let standby_array_na = array_a*1e9
echo "standby_latch_na = $&standby_latch_na"
echo "standby_decoder_na = $&standby_decoder_na"
echo "standby_control_na = $&standby_control_na"
echo "standby_precharge_na = $&standby_precharge_na"
echo "standby_reference_na = $&standby_reference_na"
echo "standby_switch_na = $&standby_switch_na"
echo "standby_sense_na = $&standby_sense_na"
echo "standby_write_na = $&standby_write_na"
echo "standby_array_na = $&standby_array_na"
.endc

.end
