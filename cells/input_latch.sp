* ---------------------------------------------------------------------------
* input_latch.sp    static latch, transparent while CLK is low
* ---------------------------------------------------------------------------

* CLKB and CLKD come from the one clock pair in the top, CLKD taken from
* CLKB, so the keeper closes only after the input stage has opened.

.subckt input_latch D CLKB CLKD Q VDD VSS

* input clocked inverter
XIP1  IP   D    VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ stacked pull-up sets the setup of a falling D
XIP2  X    CLKD IP   VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98
XIN2  X    CLKB IN   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.063 pd=1.42 ps=1.14
XIN1  IN   D    VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42

* keeper loop, feedback clocked on while the input stage is off
XSP   Y    X    VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN   Y    X    VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFP1  FP   Y    VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42
XFP2  X    CLKB FP   VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.063 pd=1.42 ps=1.14
XFN2  X    CLKD FN   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.063 pd=1.42 ps=1.14
XFN1  FN   Y    VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.063 as=0.122 pd=1.14 ps=1.42

* output buffer
XOP   Q    X    VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ 30 fF, kept small to spare the storage node
XON   Q    X    VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends input_latch
