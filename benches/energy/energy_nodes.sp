* energy bench: the read bench with its switched nodes and device capacitances
* ---------------------------------------------------------------------------
* energy_nodes.sp    read bench recording nodes and capacitances
* ---------------------------------------------------------------------------

* The top, stimulus and figures are the read bench's. The saved nodes, the
* snapshot instants and the lists energy_probes_N and energy_fixed_N come
* from the include that scripts/energy_table.tcl writes, named in
* benches/energy/energy.toml.

.include $ROOT/netlist/slice.sp
.include $ROOT/netlist/pair16.sp
.include $ROOT/netlist/bench16.sp
.include $ROOT/netlist/bench16_init.sp
.include $ROOT/benches/stim/read_stim.sp

.param vb={vdd}
.param wire_scale=1

* supplies: macro and bench
Vmacro VDD VSS {vdd}
Vbench VB  VSS {vb}
Vground VSS 0 0

* macro
XDUT CLK RE WE RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS bench16

* outputs into kit cells
XLQ0 Q0 VSS VSS VB VB QB0 sky130_fd_sc_hd__buf_2
XLQ1 Q1 VSS VSS VB VB QB1 sky130_fd_sc_hd__buf_2
XLQ2 Q2 VSS VSS VB VB QB2 sky130_fd_sc_hd__buf_2
XLQ3 Q3 VSS VSS VB VB QB3 sky130_fd_sc_hd__buf_2
XLQ4 Q4 VSS VSS VB VB QB4 sky130_fd_sc_hd__buf_2
XLQ5 Q5 VSS VSS VB VB QB5 sky130_fd_sc_hd__buf_2
XLQ6 Q6 VSS VSS VB VB QB6 sky130_fd_sc_hd__buf_2
XLQ7 Q7 VSS VSS VB VB QB7 sky130_fd_sc_hd__buf_2

.options klu
.tran 200p {tstop} 0 1n

.control
save v(vdd) v(clk) v(xdut.sae) i(vmacro)
+ v(xdut.vdd_latch) v(xdut.vdd_dec) v(xdut.vdd_ctl) v(xdut.vdd_pre) v(xdut.vdd_ref)
+ v(xdut.vdd_sw) v(xdut.vdd_sa) v(xdut.vdd_wd) v(xdut.vdd_array)
+ v(xdut.pre_b) v(xdut.c_share) v(xdut.rwl_en) v(xdut.done) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl9)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r) v(xdut.xp1.rbl_l) v(xdut.xp1.rbl_r)
+ v(xdut.xp2.rbl_l) v(xdut.xp2.rbl_r) v(xdut.xp3.rbl_l) v(xdut.xp3.rbl_r)
+ v(xdut.xp4.rbl_l) v(xdut.xp4.rbl_r) v(xdut.xp5.rbl_l) v(xdut.xp5.rbl_r)
+ v(xdut.xp6.rbl_l) v(xdut.xp6.rbl_r) v(xdut.xp7.rbl_l) v(xdut.xp7.rbl_r)

* ------------------------------------------------------------ snapshots
* The run stops at the instants that the include sets (snapshot_first,
* _step and _count), through the read cycle that the table is made of, and
* prints the capacitances of the lists, the fixed ones only at the first.
* The prints run in an empty plot, since each one searches the current
* plot's vectors and the transient's holds every saved node.
let snapshot = 0
while snapshot < $snapshot_count
  let snapshot_time = $snapshot_first + snapshot * $snapshot_step
  stop when time = $&snapshot_time
  let snapshot = snapshot + 1
end

run
set transient_plot = $curplot
let snapshot = 0
while snapshot < $snapshot_count
  echo "snapshot $&snapshot" >> energy_caps.txt
  print time[length(time)-1] >> energy_caps.txt
  setplot new
  foreach probe $energy_probes_1 $energy_probes_2 $energy_probes_3 $energy_probes_4 $energy_probes_5 $energy_probes_6 $energy_probes_7 $energy_probes_8
+ $energy_probes_9 $energy_probes_10 $energy_probes_11 $energy_probes_12 $energy_probes_13 $energy_probes_14 $energy_probes_15 $energy_probes_16
+ $energy_probes_17 $energy_probes_18 $energy_probes_19 $energy_probes_20 $energy_probes_21 $energy_probes_22 $energy_probes_23 $energy_probes_24
+ $energy_probes_25 $energy_probes_26 $energy_probes_27 $energy_probes_28 $energy_probes_29 $energy_probes_30 $energy_probes_31 $energy_probes_32
+ $energy_probes_33 $energy_probes_34 $energy_probes_35 $energy_probes_36 $energy_probes_37 $energy_probes_38 $energy_probes_39 $energy_probes_40
+ $energy_probes_41 $energy_probes_42 $energy_probes_43 $energy_probes_44 $energy_probes_45 $energy_probes_46 $energy_probes_47 $energy_probes_48
+ $energy_probes_49 $energy_probes_50 $energy_probes_51 $energy_probes_52 $energy_probes_53 $energy_probes_54 $energy_probes_55 $energy_probes_56
+ $energy_probes_57 $energy_probes_58 $energy_probes_59 $energy_probes_60 $energy_probes_61 $energy_probes_62 $energy_probes_63 $energy_probes_64
+ $energy_probes_65 $energy_probes_66 $energy_probes_67 $energy_probes_68 $energy_probes_69 $energy_probes_70 $energy_probes_71 $energy_probes_72
+ $energy_probes_73 $energy_probes_74 $energy_probes_75 $energy_probes_76 $energy_probes_77 $energy_probes_78 $energy_probes_79 $energy_probes_80
+ $energy_probes_81 $energy_probes_82 $energy_probes_83 $energy_probes_84 $energy_probes_85 $energy_probes_86 $energy_probes_87 $energy_probes_88
+ $energy_probes_89 $energy_probes_90 $energy_probes_91 $energy_probes_92 $energy_probes_93 $energy_probes_94 $energy_probes_95 $energy_probes_96
    print $probe >> energy_caps.txt
  end
  setplot $transient_plot
  if snapshot eq 0
    setplot new
    foreach probe $energy_fixed_1 $energy_fixed_2 $energy_fixed_3 $energy_fixed_4 $energy_fixed_5 $energy_fixed_6 $energy_fixed_7 $energy_fixed_8
+ $energy_fixed_9 $energy_fixed_10 $energy_fixed_11 $energy_fixed_12 $energy_fixed_13 $energy_fixed_14 $energy_fixed_15 $energy_fixed_16
+ $energy_fixed_17 $energy_fixed_18 $energy_fixed_19 $energy_fixed_20 $energy_fixed_21 $energy_fixed_22 $energy_fixed_23 $energy_fixed_24
+ $energy_fixed_25 $energy_fixed_26 $energy_fixed_27 $energy_fixed_28 $energy_fixed_29 $energy_fixed_30 $energy_fixed_31 $energy_fixed_32
+ $energy_fixed_33 $energy_fixed_34 $energy_fixed_35 $energy_fixed_36 $energy_fixed_37 $energy_fixed_38 $energy_fixed_39 $energy_fixed_40
+ $energy_fixed_41 $energy_fixed_42 $energy_fixed_43 $energy_fixed_44 $energy_fixed_45 $energy_fixed_46 $energy_fixed_47 $energy_fixed_48
      print $probe >> energy_caps.txt
    end
    setplot $transient_plot
  end
  resume
  let snapshot = snapshot + 1
end

* ------------------------------------------------------------ read bench data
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
wrdata read.dat v(vdd) v(clk) v(xdut.sae) i(vmacro)
+ i_latch i_decoder i_control i_precharge i_reference i_switch i_sense i_write i_array
+ v(xdut.pre_b) v(xdut.c_share) v(xdut.rwl_en) v(xdut.done) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl9)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.xp0.rbl_l) v(xdut.xp0.rbl_r) v(xdut.xp1.rbl_l) v(xdut.xp1.rbl_r)
+ v(xdut.xp2.rbl_l) v(xdut.xp2.rbl_r) v(xdut.xp3.rbl_l) v(xdut.xp3.rbl_r)
+ v(xdut.xp4.rbl_l) v(xdut.xp4.rbl_r) v(xdut.xp5.rbl_l) v(xdut.xp5.rbl_r)
+ v(xdut.xp6.rbl_l) v(xdut.xp6.rbl_r) v(xdut.xp7.rbl_l) v(xdut.xp7.rbl_r)

* ------------------------------------------------------------ node waveforms
* Only the snapshot cycle is written (cut_start to cut_stop from the
* include), at the simulator's own time points.
let cut-tstart = $cut_start
let cut-tstop = $cut_stop
cutout
set filetype=ascii
write energy_nodes.raw
rusage cputime
.endc

.end
