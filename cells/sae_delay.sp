* ---------------------------------------------------------------------------
* sae_delay.sp    wordline replicas, wordline end and sense enable
* ---------------------------------------------------------------------------

* RUN is PRE_B from the far end of its line, the edge that also starts the
* read wordline. WLOFF ends the read wordline. WLR is the replica wordline,
* whose load is placed in the top beside the array's wordlines.

.subckt sae_delay RUN START EN WLOFF DONE SAE WLR VDD VSS

* ------------------------------------------------------------ replica
* A copy of the cell's read stack discharges WLON from the rising edge of
* RUN, so the wordline lasts at least as long as a read-1 bitline needs for
* its swing where the cell current is weak.
XRP   WLON  RUN  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRA   WLON  RUN  RS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.080 as=0.083 pd=1.39 ps=1.40 $ the cell's access device
XRD   RS    VDD  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.083 as=0.080 pd=1.40 ps=1.39 $ the cell's read device, holding 1
XRC   VSS   WLON VSS  VSS sky130_fd_pr__nfet_01v8 W=1.0 L=1.0 ad=0 as=0 pd=0 ps=0 $ sets the read-1 swing

* ------------------------------------------------------------ replica wordline
* A copy of the read decoder's path from EN to a wordline, with its address
* inputs held selected, so WLR rises through the same hvt drivers. At fast
* transistors and low supply these are as slow as at ss_cold, while the
* read-stack replica is fast. The predecode stage is full size, because the
* kit's hvt PMOS models change between the 2.5 and 5 um widths. The row gate
* and wordline driver are half size on a quarter of a wordline's load, so
* WLR leads the array's wordlines by about 0.07 ns, which the seven stages
* from WLOFF to the wordline's fall cover.
XQ1P  QPB   RUN  VDD  VDD sky130_fd_pr__pfet_01v8     W=2.0  L=0.15 ad=0.300 as=0.580 pd=4.30 ps=4.58
XQ1Q  QPB   VDD  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
XQ1N  QPB   RUN  QS1  VSS sky130_fd_pr__nfet_01v8     W=1.5  L=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.30
XQ1M  QS1   VDD  VSS  VSS sky130_fd_pr__nfet_01v8     W=1.5  L=0.15 ad=0.225 as=0.435 pd=3.30 ps=3.58
XQ2P  QP    QPB  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=5.0  L=0.15 ad=1.450 as=1.450 pd=10.58 ps=10.58
XQ2N  QP    QPB  VSS  VSS sky130_fd_pr__nfet_01v8     W=2.0  L=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XQ2L  VDD   QP   VDD  VDD sky130_fd_pr__pfet_01v8     W=11.25 L=0.15 ad=0 as=0 pd=0 ps=0 $ the other row gates of a predecode line
XQ2M  VSS   QP   VSS  VSS sky130_fd_pr__nfet_01v8     W=7.5  L=0.15 ad=0 as=0 pd=0 ps=0
XQ3P  QWB   QP   VDD  VDD sky130_fd_pr__pfet_01v8     W=0.75 L=0.15 ad=0.113 as=0.218 pd=1.05 ps=2.08
XQ3Q  QWB   VDD  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XQ3N  QWB   QP   QS2  VSS sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.075 pd=1.58 ps=0.80
XQ3M  QS2   VDD  VSS  VSS sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.075 as=0.145 pd=0.80 ps=1.58
XQ4P  WLR   QWB  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=3.0  L=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQ4N  WLR   QWB  VSS  VSS sky130_fd_pr__nfet_01v8     W=1.25 L=0.15 ad=0.363 as=0.363 pd=3.08 ps=3.08
XM3P  MINB  WLR  VDD  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3N  MINB  WLR  VSS  VSS sky130_fd_pr__nfet_01v8     W=1.0  L=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ trips low on the slow WLR edge

* ------------------------------------------------------------ wordline end
* WLOFF = NOR(WLON, MINB). The strong pull-up puts the crossing of WLON near
* 1 V, clear of the slow tail of the replica's discharge.
XWOP1 WLOFF WLON WO1  VDD sky130_fd_pr__pfet_01v8 W=1.5  L=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.80
XWOP2 WO1   MINB VDD  VDD sky130_fd_pr__pfet_01v8 W=1.5  L=0.15 ad=0.225 as=0.435 pd=1.80 ps=3.58
XWON1 WLOFF WLON VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWON2 WLOFF MINB VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ decoder delay
* The wordline falls at the array seven stages after WLOFF: two in the
* control block, the enable driver and the decoder's four. D1 to SAEB stand
* for them stage by stage, each loaded about as heavily, so SAE rises one
* stage after the wordline has fallen at every corner. DONE falls with
* START, at the clock's falling edge, so that a write enable latched for the
* next cycle cannot start a write pulse while the precharge waits for SAE.
XD1P  D1    WLOFF VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD1N  D1    WLOFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1C  VSS   D1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.0 ad=0 as=0 pd=0 ps=0
XD2P  D2    D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2N  D2    D1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2C  VSS   D2   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.0 ad=0 as=0 pd=0 ps=0
XD3P  D3    D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD3N  D3    D2   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3C  VSS   D3   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.0 ad=0 as=0 pd=0 ps=0
XD4P  D4    D3   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD4N  D4    D3   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD4C  VSS   D4   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.0 ad=0 as=0 pd=0 ps=0
XD5P  DONEB D4   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD5Q  DONEB START VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD5N  DONEB D4   D5S  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XD5M  D5S   START VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XD5C  VSS   DONEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.0 ad=0 as=0 pd=0 ps=0
XDP   DONE  DONEB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ write pulse gate and the SAE gate
XDN   DONE  DONEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ SAE
* SAE = DONE and EN and START. START falls with the clock, so SAE falls
* before the precharge starts.
XEP1  SAEB  DONE  VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.10
XEP2  SAEB  EN    VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.10
XEP3  SAEB  START VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 ad=0.189 as=0.365 pd=2.82 ps=3.10
XEN1  SAEB  DONE  S1  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.580 as=0.300 pd=4.58 ps=4.30
XEN2  S1    EN    S2  VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.300 as=0.300 pd=4.30 ps=4.30
XEN3  S2    START VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.300 as=0.580 pd=4.30 ps=4.58
XSP   SAE   SAEB  VDD VDD sky130_fd_pr__pfet_01v8_hvt W=8.0 L=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ sharp edges: a slow SAE lets the reset devices fight the tail
XSN   SAE   SAEB  VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

.ends sae_delay
