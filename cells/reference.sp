* ---------------------------------------------------------------------------
* reference.sp    charge-share reference for one column pair
* ---------------------------------------------------------------------------

.subckt reference RBL_L RBL_R LFT_EN RGT_EN C_SHARE PRE_B VDD VSS

* local PREDIS
XDIP  PREDIS PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDIN  PREDIS PRE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Left side
* ---------------------------------------------------------------------------

* share gate: SHB_L = NAND(C_SHARE, LFT_EN, PRE_B)
XLP1  SHB_L C_SHARE VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.130 as=0.069 pd=1.46 ps=0.75
XLP2  SHB_L LFT_EN  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.069 as=0.069 pd=0.75 ps=0.75
XLP3  SHB_L PRE_B   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.069 as=0.130 pd=0.75 ps=1.46
XLN1  SHB_L C_SHARE LN1  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.198 as=0.106 pd=1.90 ps=0.97
XLN2  LN1   LFT_EN  LN2  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.106 pd=0.97 ps=0.97
XLN3  LN2   PRE_B   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.198 pd=0.97 ps=1.90

* share switch, discharge and capacitor
XLSW  RBL_L SHB_L  CAP_L VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles 0.25 ns into C_SHARE at ss_cold
XLDIS CAP_L PREDIS VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLCAP VSS   CAP_L  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.50 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ drop 105 to 138 mV on 35 fF over the corners

* ---------------------------------------------------------------------------
* Right side
* ---------------------------------------------------------------------------

* share gate: SHB_R = NAND(C_SHARE, RGT_EN, PRE_B)
XRP1  SHB_R C_SHARE VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.130 as=0.069 pd=1.46 ps=0.75
XRP2  SHB_R RGT_EN  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.069 as=0.069 pd=0.75 ps=0.75
XRP3  SHB_R PRE_B   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.069 as=0.130 pd=0.75 ps=1.46
XRN1  SHB_R C_SHARE RN1  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.198 as=0.106 pd=1.90 ps=0.97
XRN2  RN1   RGT_EN  RN2  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.106 pd=0.97 ps=0.97
XRN3  RN2   PRE_B   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.106 as=0.198 pd=0.97 ps=1.90

* share switch, discharge and capacitor
XRSW  RBL_R SHB_R  CAP_R VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRDIS CAP_R PREDIS VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRCAP VSS   CAP_R  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.50 ad=0.186 as=0.186 pd=1.86 ps=1.86

.ends reference
