* ---------------------------------------------------------------------------
* row_decoder.sp    5-to-32 row decoder with wordline drivers
* ---------------------------------------------------------------------------

* ===========================================================================
* address buffer, true and complement
* ===========================================================================
.subckt row_decoder_abuf A AT AB VDD VSS
XNP   AB   A    VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNN   AB   A    VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP   AT   AB   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTN   AT   AB   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends row_decoder_abuf

* ===========================================================================
* 2-bit predecode gated by EN
* ===========================================================================
.subckt row_decoder_pre2 X1 X0 EN P VDD VSS

* static decode
XAP1  AB   X1   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XAP2  AB   X0   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XAN1  AB   X1   S1   VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.186 as=0.096 pd=1.86 ps=1.58
XAN2  S1   X0   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.096 as=0.186 pd=1.58 ps=1.86
XAIP  A    AB   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAIN  A    AB   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* enable gate
XEP1  PB   EN   VDD  VDD sky130_fd_pr__pfet_01v8     W=2.0  L=0.15 ad=0.300 as=0.580 pd=4.30 ps=4.58 $ on in standby, so regular Vt for a fast wordline end
XEP2  PB   A    VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
XEN1  PB   EN   S2   VSS sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.30 $ EN arrives last, so it sits next to the output
XEN2  S2   A    VSS  VSS sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.225 as=0.435 pd=3.30 ps=3.58
XDP   P    PB   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=5.0  L=0.15 ad=1.450 as=1.450 pd=10.58 ps=10.58 $ eight row gates and 26 um of wire, hvt to cut leakage
XDN   P    PB   VSS  VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
.ends row_decoder_pre2

* ===========================================================================
* 3-bit predecode
* ===========================================================================
.subckt row_decoder_pre3 X2 X1 X0 P VDD VSS
XP1   PB   X2   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XP2   PB   X1   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XP3   PB   X0   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XN1   PB   X2   S1   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
XN2   S1   X1   S2   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98
XN3   S2   X0   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26
XDP   P    PB   VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XDN   P    PB   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends row_decoder_pre3

* ===========================================================================
* row gate and wordline driver
* ===========================================================================
.subckt row_decoder_row P Q WL VDD VSS
XGP1  WLB  P    VDD  VDD sky130_fd_pr__pfet_01v8     W=1.5  L=0.15 ad=0.225 as=0.435 pd=3.30 ps=3.58 $ on in standby, so regular Vt for a fast wordline end
XGP2  WLB  Q    VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ Q is static, only P needs a fast rise
XGN1  WLB  P    S1   VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.290 as=0.150 pd=2.58 ps=2.30
XGN2  S1   Q    VSS  VSS sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.150 as=0.290 pd=2.30 ps=2.58
XDP   WL   WLB  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=6.0  L=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58 $ 60 fF write wordline at ss_cold, hvt to cut leakage
XDN   WL   WLB  VSS  VSS sky130_fd_pr__nfet_01v8 W=2.5  L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends row_decoder_row

* ===========================================================================
* decoder
* ===========================================================================
.subckt row_decoder A0 A1 A2 A3 A4 EN
+ WL0  WL1  WL2  WL3  WL4  WL5  WL6  WL7  WL8  WL9  WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ VDD VSS

* address buffers
XB0   A0 T0 C0 VDD VSS row_decoder_abuf
XB1   A1 T1 C1 VDD VSS row_decoder_abuf
XB2   A2 T2 C2 VDD VSS row_decoder_abuf
XB3   A3 T3 C3 VDD VSS row_decoder_abuf
XB4   A4 T4 C4 VDD VSS row_decoder_abuf

* low predecode, A1 A0
* EN enters here rather than at the 32 row gates, so the EN pin sees four
* gates and the path from EN to a wordline is four stages.
XL0   C1 C0 EN L0 VDD VSS row_decoder_pre2
XL1   C1 T0 EN L1 VDD VSS row_decoder_pre2
XL2   T1 C0 EN L2 VDD VSS row_decoder_pre2
XL3   T1 T0 EN L3 VDD VSS row_decoder_pre2

* high predecode, A4 A3 A2
XH0   C4 C3 C2 H0 VDD VSS row_decoder_pre3
XH1   C4 C3 T2 H1 VDD VSS row_decoder_pre3
XH2   C4 T3 C2 H2 VDD VSS row_decoder_pre3
XH3   C4 T3 T2 H3 VDD VSS row_decoder_pre3
XH4   T4 C3 C2 H4 VDD VSS row_decoder_pre3
XH5   T4 C3 T2 H5 VDD VSS row_decoder_pre3
XH6   T4 T3 C2 H6 VDD VSS row_decoder_pre3
XH7   T4 T3 T2 H7 VDD VSS row_decoder_pre3

* rows
XR0   L0 H0 WL0  VDD VSS row_decoder_row
XR1   L1 H0 WL1  VDD VSS row_decoder_row
XR2   L2 H0 WL2  VDD VSS row_decoder_row
XR3   L3 H0 WL3  VDD VSS row_decoder_row
XR4   L0 H1 WL4  VDD VSS row_decoder_row
XR5   L1 H1 WL5  VDD VSS row_decoder_row
XR6   L2 H1 WL6  VDD VSS row_decoder_row
XR7   L3 H1 WL7  VDD VSS row_decoder_row
XR8   L0 H2 WL8  VDD VSS row_decoder_row
XR9   L1 H2 WL9  VDD VSS row_decoder_row
XR10  L2 H2 WL10 VDD VSS row_decoder_row
XR11  L3 H2 WL11 VDD VSS row_decoder_row
XR12  L0 H3 WL12 VDD VSS row_decoder_row
XR13  L1 H3 WL13 VDD VSS row_decoder_row
XR14  L2 H3 WL14 VDD VSS row_decoder_row
XR15  L3 H3 WL15 VDD VSS row_decoder_row
XR16  L0 H4 WL16 VDD VSS row_decoder_row
XR17  L1 H4 WL17 VDD VSS row_decoder_row
XR18  L2 H4 WL18 VDD VSS row_decoder_row
XR19  L3 H4 WL19 VDD VSS row_decoder_row
XR20  L0 H5 WL20 VDD VSS row_decoder_row
XR21  L1 H5 WL21 VDD VSS row_decoder_row
XR22  L2 H5 WL22 VDD VSS row_decoder_row
XR23  L3 H5 WL23 VDD VSS row_decoder_row
XR24  L0 H6 WL24 VDD VSS row_decoder_row
XR25  L1 H6 WL25 VDD VSS row_decoder_row
XR26  L2 H6 WL26 VDD VSS row_decoder_row
XR27  L3 H6 WL27 VDD VSS row_decoder_row
XR28  L0 H7 WL28 VDD VSS row_decoder_row
XR29  L1 H7 WL29 VDD VSS row_decoder_row
XR30  L2 H7 WL30 VDD VSS row_decoder_row
XR31  L3 H7 WL31 VDD VSS row_decoder_row

.ends row_decoder
