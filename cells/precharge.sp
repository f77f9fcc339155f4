* ---------------------------------------------------------------------------
* precharge.sp    read bitline precharge and equaliser for a pair
* ---------------------------------------------------------------------------

.subckt precharge RBL_L RBL_R PRE_B VDD

XPL  RBL_L PRE_B VDD   VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ restores a 0.7 V read-1 swing and the kick-back left on 45 fF in 0.5 ns at sf_hot
XPR  RBL_R PRE_B VDD   VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XEQ  RBL_L PRE_B RBL_R VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ evens out the last millivolts only

.ends precharge
