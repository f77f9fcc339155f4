* ---------------------------------------------------------------------------
* sense_amp.sp    StrongARM latch with side steering and SR output
* ---------------------------------------------------------------------------

.subckt sense_amp INL INR SAE SIDE Q VDD VSS

* ---------------------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------------------

* tail and input pair
* The tail is kept narrow on purpose. With the inputs near VDD, a strong tail
* leaves the input pair at a large overdrive and little gain ahead of the latch,
* so the latch pair's own mismatch then reaches the input almost unscaled.
XTAIL TAIL SAE  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ current-limited
XINL  XL   INL  TAIL VSS sky130_fd_pr__nfet_01v8 W=4.00 L=0.75 ad=1.160 as=0.580 pd=9.16 ps=4.58 $ 3 um2, offset sigma near 5 mV at tt
XINR  XR   INR  TAIL VSS sky130_fd_pr__nfet_01v8 W=4.00 L=0.75 ad=1.160 as=0.580 pd=9.16 ps=4.58 $ 3 um2, offset sigma near 5 mV at tt

* cross-coupled pair
XNL   OUTL OUTR XL   VSS sky130_fd_pr__nfet_01v8 W=2.00 L=0.50 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ 1 um2, reaches the input at 0.7x
XNR   OUTR OUTL XR   VSS sky130_fd_pr__nfet_01v8 W=2.00 L=0.50 ad=0.580 as=0.580 pd=4.58 ps=4.58
XPL   OUTL OUTR VDD  VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XPR   OUTR OUTL VDD  VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* reset while SAE is low
XRL   OUTL SAE  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRR   OUTR SAE  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRXL  XL   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRXR  XR   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Output steering and SR latch
* ---------------------------------------------------------------------------

* output inverters
* The switching point is held low so that the common-mode dip of both outputs
* before regeneration never reaches the SR latch.
XDLP  DL   OUTL VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ skewed low
XDLN  DL   OUTL VSS  VSS sky130_fd_pr__nfet_01v8 W=1.50 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDRP  DR   OUTR VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ skewed low
XDRN  DR   OUTR VSS  VSS sky130_fd_pr__nfet_01v8 W=1.50 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* side inverter
XSBP  SIDEB SIDE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSBN  SIDEB SIDE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set, active low: SB = NOT (SIDEB.DR + SIDE.DL)
* DL and DR are both low in reset, so SIDE can move SB or RB only during a decision.
XSP1  SP    SIDEB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.139 as=0.139 pd=1.17 ps=1.17
XSP2  SP    DR    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.260 as=0.139 pd=2.30 ps=1.17
XSP3  SB    SIDE  SP  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.139 as=0.139 pd=1.17 ps=1.17
XSP4  SB    DL    SP  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.139 as=0.260 pd=1.17 ps=2.30
XSN1  SB    SIDEB SN1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.106 pd=0.97 ps=0.97
XSN2  SN1   DR    VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.198 pd=0.97 ps=1.90
XSN3  SB    SIDE  SN2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.106 pd=0.97 ps=0.97
XSN4  SN2   DL    VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.198 pd=0.97 ps=1.90

* reset, active low: RB = NOT (SIDEB.DL + SIDE.DR)
XRP1  RP    SIDEB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.139 as=0.139 pd=1.17 ps=1.17
XRP2  RP    DL    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.260 as=0.139 pd=2.30 ps=1.17
XRP3  RB    SIDE  RP  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.139 as=0.139 pd=1.17 ps=1.17
XRP4  RB    DR    RP  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.139 as=0.260 pd=1.17 ps=2.30
XRN1  RB    SIDEB RN1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.106 pd=0.97 ps=0.97
XRN2  RN1   DL    VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.198 pd=0.97 ps=1.90
XRN3  RB    SIDE  RN2 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.106 pd=0.97 ps=0.97
XRN4  RN2   DR    VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.198 pd=0.97 ps=1.90

* NAND SR latch
XQP1  QI    SB    VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.069 as=0.130 pd=0.75 ps=1.46
XQP2  QI    QBI   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.069 as=0.130 pd=0.75 ps=1.46
XQN1  QI    SB    QN1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.198 as=0.106 pd=1.90 ps=0.97
XQN2  QN1   QBI   VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.198 pd=0.97 ps=1.90
XBP1  QBI   RB    VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.069 as=0.130 pd=0.75 ps=1.46
XBP2  QBI   QI    VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.069 as=0.130 pd=0.75 ps=1.46
XBN1  QBI   RB    BN1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.198 as=0.106 pd=1.90 ps=0.97
XBN2  BN1   QI    VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.198 pd=0.97 ps=1.90

* Q driver
XOP   Q     QBI   VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ kit cell input and 20 fF wire at ss_cold
XON   Q     QBI   VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

.ends sense_amp
