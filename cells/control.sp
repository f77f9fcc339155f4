* ---------------------------------------------------------------------------
* control.sp    clock-phase logic of the macro
* ---------------------------------------------------------------------------

* PRE_B_FAR is PRE_B taken back from the far end of its line, so the share
* pulse and the read wordline start only after every precharge device and
* PREDIS device has been turned off.

.subckt control CLK RE WE SIDE SAE WLOFF DONE PRE_B_FAR PRE_B START C_SHARE
+ RWL_EN WWL_EN WEN LFT_EN RGT_EN REF_EN_L REF_EN_R SIDE_S VDD VSS

* ------------------------------------------------------------ clock
XCK1N CLK_B CLK   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCK1P CLK_B CLK   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSTAN START CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTAP START CLK_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------ precharge
* PRE_B = CLK or SAE. The precharge starts only after SAE has fallen and the
* sense amplifiers have reset, so the channel charge that the input pairs
* drew at SAE returns to the bitlines it came from.
XSD1N SAD1  SAE   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1P SAD1  SAE   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSD2N SAD2  SAD1  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2P SAD2  SAD1  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPON1 PBN   CLK   VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XPON2 PBN   SAD2  VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XPOP1 PBP   CLK   VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.252 pd=3.94 ps=2.14
XPOP2 PBN   SAD2  PBP VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.252 as=0.487 pd=2.14 ps=3.94
XPRBN PRE_B PBN   VSS VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPRBP PRE_B PBN   VDD VDD sky130_fd_pr__pfet_01v8 W=7.0  L=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58 $ 210 fF in the macro, and its rise starts the read

* ------------------------------------------------------------ share pulse
* PRE_B_FAR rises slowly at the end of its line, so two inverters square it
* first. Three long-channel stages then set the pulse to about 0.4 ns at tt
* and 0.55 ns at ss_cold on the drawn share line, which ends it 0.13 ns
* (tt) to 0.3 ns (ss_cold) ahead of SAE.
XSQ1N PFB PRE_B_FAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSQ1P PFB PRE_B_FAR VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSQ2N PF  PFB       VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSQ2P PF  PFB       VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSH1N SH1 PF        VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH1P SH1 PF        VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XSH2N SH2 SH1       VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH2P SH2 SH1       VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XSH3N SH3 SH2       VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH3P SH3 SH2       VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XSHAN SHN PF        SHA VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.252 pd=3.94 ps=2.14
XSHBN SHA SH3       VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.252 as=0.487 pd=2.14 ps=3.94
XSHAP SHN PF        VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSHBP SHN SH3       VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSHON C_SHARE SHN   VSS VSS sky130_fd_pr__nfet_01v8 W=4.0  L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XSHOP C_SHARE SHN   VDD VDD sky130_fd_pr__pfet_01v8 W=8.0  L=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ drawn share line and 32 share gates

* ------------------------------------------------------------ read wordline enable
* The read wordline ends at WLOFF, a decoder delay ahead of SAE, so a read-1
* bitline stops discharging before the decision.
XWOBN WLOFFB WLOFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XWOBP WLOFFB WLOFF VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XRW1P RWN PRE_B_FAR VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRW2P RWN RE        VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRW3P RWN WLOFFB    VDD VDD sky130_fd_pr__pfet_01v8 W=1.5  L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the wordline
XRW1N RWN PRE_B_FAR RW1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.189 pd=3.10 ps=1.56
XRW2N RW1 RE        RW2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.189 as=0.189 pd=1.56 ps=1.56
XRW3N RW2 WLOFFB    VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.189 as=0.365 pd=1.56 ps=3.10
XRWON RWL_EN RWN    VSS VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XRWOP RWL_EN RWN    VDD VDD sky130_fd_pr__pfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 13 fF decoder enable, strong so the wordline ends promptly

* ------------------------------------------------------------ write pulse
* Starts four stages after DONE so the sense decision is made before a write
* bitline moves. Ends seven long-channel stages later, about 0.8 ns at tt,
* which keeps the whole write inside the shortest CLK high time. The chain
* only runs in write cycles, to save its switching in reads.
XWD1A WD1 DONE WDA VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XWD1B WDA WE   VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XWD1P WD1 DONE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWD1Q WD1 WE   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWD2N WD2 WD1  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD2P WD2 WD1  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWD3N WD3 WD2  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD3P WD3 WD2  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWD4N WS  WD3  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD4P WS  WD3  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWE1N WE1 WS   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWE1P WE1 WS   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWE2N WE2 WE1  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWE2P WE2 WE1  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWE3N WE3 WE2  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWE3P WE3 WE2  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWE4N WE4 WE3  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWE4P WE4 WE3  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWE5N WE5 WE4  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWE5P WE5 WE4  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWE6N WE6 WE5  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWE6P WE6 WE5  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWE7N WE7 WE6  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWE7P WE7 WE6  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWP1P WPN WS   VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XWP2P WPN WE7  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XWP3P WPN WE   VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XWP1N WPN WS   WP1 VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.30  pd=4.58 ps=2.30
XWP2N WP1 WE7  WP2 VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.30  as=0.30  pd=2.30 ps=2.30
XWP3N WP2 WE   VSS VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.30  as=0.58  pd=2.30 ps=4.58
XWWON WWL_EN WPN VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWWOP WWL_EN WPN VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 13 fF decoder enable
XWNON WEN    WPN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XWNOP WEN    WPN VDD VDD sky130_fd_pr__pfet_01v8 W=5.0 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 write drivers, four gates each, and line, 160 fF

* ------------------------------------------------------------ side enables
XSB1N SB   SIDE VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XSB1P SB   SIDE VDD VDD sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XSB2N SBUF SB   VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XSB2P SBUF SB   VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XLFN  LFT_EN SB   VSS VSS sky130_fd_pr__nfet_01v8 W=1.75 L=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
XLFP  LFT_EN SB   VDD VDD sky130_fd_pr__pfet_01v8 W=3.5  L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 110 fF, settles the RVSS lines of a late side change
XRGN  RGT_EN SBUF VSS VSS sky130_fd_pr__nfet_01v8 W=1.75 L=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
XRGP  RGT_EN SBUF VDD VDD sky130_fd_pr__pfet_01v8 W=3.5  L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ------------------------------------------------------------ output side
* SIDE_S steers the sense amplifiers' outputs into their SR latches, which
* hold Q only while DL and DR are both low. The side latch is therefore open
* only while SAE and SAD4 are both low, so it closes as SAE rises and opens
* four stages after SAE falls, once DL and DR have reset. The side settles
* in the low clock phase, or just after the edge for a late RA[0].
XSD3N SAD3  SAD2  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3P SAD3  SAD2  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XSD4N SAD4  SAD3  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD4P SAD4  SAD3  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XSO1P SOA   SAE   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XSO2P SOPEN SAD4  SOA VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XSO1N SOPEN SAE   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSO2N SOPEN SAD4  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSC1N SHUT  SOPEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSC1P SHUT  SOPEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* side latch, SX = LFT_EN while open
XSI1P SIA   SB    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XSI2P SX    SHUT  SIA VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XSI2N SX    SOPEN SIN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.063 pd=1.42 ps=1.14
XSI1N SIN   SB    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XSKP  SY    SX    VDD VDD sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ keeper inverter, also the predriver
XSKN  SY    SX    VSS VSS sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSF1P SFP   SY    VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XSF2P SX    SOPEN SFP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.063 pd=1.42 ps=1.14
XSF2N SX    SHUT  SFN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.063 pd=1.42 ps=1.14
XSF1N SFN   SY    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42

* side line driver
XSSP  SIDE_S SY   VDD VDD sky130_fd_pr__pfet_01v8 W=4.0  L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ 16 steering inputs and line, 190 fF
XSSN  SIDE_S SY   VSS VSS sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ------------------------------------------------------------ RVSS enables
* Both columns are lifted while RE is low, which also holds the idle array's
* read ports off.
XLL1P RLN RGT_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLL2P RLN RE     VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLL1N RLN RGT_EN RL1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XLL2N RL1 RE     VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XLL3N RLB RLN    VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XLL3P RLB RLN    VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XLL4N REF_EN_L RLB VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 switch predrivers and line
XLL4P REF_EN_L RLB VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLR1P RRN LFT_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLR2P RRN RE     VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLR1N RRN LFT_EN RR1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XLR2N RR1 RE     VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XLR3N RRB RRN    VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XLR3P RRB RRN    VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XLR4N REF_EN_R RRB VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR4P REF_EN_R RRB VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends control
