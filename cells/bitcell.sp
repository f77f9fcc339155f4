* ---------------------------------------------------------------------------
* bitcell.sp    8T register-file cell with separate read ground
* ---------------------------------------------------------------------------

.subckt bitcell WWL RWL WBL WBLB RBL RVSS VDD VSS

* storage
XPUT  Q   QB  VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ hvt: weak pull-up eases write, cuts leakage
XPUB  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPDT  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.1628 as=0.1218 pd=1.325 ps=1.13 $ twice the pass gate for half-select
XPDB  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.1628 as=0.1218 pd=1.325 ps=1.13

* write port
XPGT  WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1428 as=0.1628 pd=1.10 ps=1.325 $ minimum, held against pull-down
XPGB  WBLB WWL QB VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1428 as=0.1628 pd=1.10 ps=1.325

* read port
XRD   STACK Q   RVSS VSS sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1428 as=0.0609 pd=1.10 ps=0.71 $ 40 uA stack at ss_cold
XRA   RBL   RWL STACK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.1428 pd=0.71 ps=1.10 $ drain shared with the cell above

.ends bitcell
