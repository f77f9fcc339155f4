* ---------------------------------------------------------------------------
* sae_delay.sp    read-stack replica, wordline end and sense enable
* ---------------------------------------------------------------------------

* RUN is PRE_B from the far end of its line, the edge that also starts the
* read wordline. WLOFF ends the read wordline.

.subckt sae_delay RUN START EN WLOFF DONE SAE VDD VSS

* ------------------------------------------------------------ replica
* A copy of the cell's read stack discharges WLON from the rising edge of
* RUN, so the wordline lasts as long as a read-1 bitline needs for its swing,
* at every corner.
XRP   WLON  RUN  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRA   WLON  RUN  RS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.080 as=0.083 pd=1.39 ps=1.40 $ the cell's access device
XRD   RS    VDD  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.083 as=0.080 pd=1.40 ps=1.39 $ the cell's read device, holding 1
XRC   VSS   WLON VSS  VSS sky130_fd_pr__nfet_01v8 W=1.0 L=1.0 ad=0 as=0 pd=0 ps=0 $ sets the read-1 swing

* ------------------------------------------------------------ shortest wordline
* Three loaded stages from RUN hold the wordline for at least the pulse that
* the decoder passes at full height, which sets its length at the fast
* corners, where the replica alone would end it too early.
XM1P  M1    RUN  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM1N  M1    RUN  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM1C  VSS   M1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.3 ad=0 as=0 pd=0 ps=0
XM2P  M2    M1   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2N  M2    M1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2C  VSS   M2   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.3 ad=0 as=0 pd=0 ps=0
XM3P  MINB  M2   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3N  MINB  M2   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3C  VSS   MINB VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.3 ad=0 as=0 pd=0 ps=0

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
