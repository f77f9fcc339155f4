* energy table test deck: an inverter, a bitline and a share capacitor
* ---------------------------------------------------------------------------
* energy_bench.sp    small top for the energy table's tests
* ---------------------------------------------------------------------------

.param wire_scale=1

Vmacro VDD VSS 1.8
Vbench VB  VSS 1.8
Vground VSS 0 0
VIN INS VSS 0

* input buffer on the bench supply
XBP IN INS VB  VB  sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XBN IN INS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

XDUT IN VDD VSS top

.subckt top IN VDD VSS
RCTL VDD VDD_CTL 0.1
RPRE VDD VDD_PRE 0.1
RSA  VDD VDD_SA  0.1

* inverter on the control supply, 10 fF of wire
XP OUT IN VDD_CTL VDD_CTL sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN OUT IN VSS     VSS     sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
CW OUT VSS {10f*wire_scale}

* PRE_B from a second stage
XPP PRE_B OUT VDD_CTL VDD_CTL sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XPN PRE_B OUT VSS     VSS     sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

* bitline and its precharge device
XPL RBL_L PRE_B VDD_PRE VDD_PRE sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
CB RBL_L VSS 40f

* share capacitor behind a switch, and a stage on the sense supply
XSW RBL_L OUT XREF_CAP_L VDD_PRE sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
CS XREF_CAP_L VSS 3f
XSP SOUT RBL_L VDD_SA VDD_SA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSN SOUT RBL_L VSS    VSS    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends top

.end
