* ---------------------------------------------------------------------------
* rvss_switch.sp    column read-ground switch
* ---------------------------------------------------------------------------

* RVSS follows REF_EN: at VDD the column's read stacks are cut off whatever
* the cells store, at VSS the column can be read.

.subckt rvss_switch REF_EN RVSS VDD VSS

* predriver
XNI  LIFT_B REF_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XPI  LIFT_B REF_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* line driver
XPU  RVSS LIFT_B VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.620 as=0.330 pd=5.24 ps=2.66 $ lifts about 30 fF of line within 0.3 ns
XPD  RVSS LIFT_B VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 ad=1.240 as=0.660 pd=9.24 ps=4.66 $ sinks a read-1 current with about 20 mV drop

.ends rvss_switch
