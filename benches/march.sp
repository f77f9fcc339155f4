* march bench: March C- controller on the 16x16 slice through d_cosim
* ---------------------------------------------------------------------------
* march.sp    March C- self-test of the bench slice
* ---------------------------------------------------------------------------

.include $ROOT/netlist/slice.sp
.include $ROOT/netlist/pair4.sp
.include $ROOT/netlist/window16.sp
.include $ROOT/netlist/window16_init.sp

.param vb={vdd}
.param wire_scale=1
.csparam vh={vdd/2}

* ---------------------------------------------------------------- supplies
Vmacro VDD VSS {vdd}
Vbench VB  VSS {vb}
Vground VSS 0 0

* ---------------------------------------------------------------- clock and reset
VCLK   CLK_S   VSS PULSE(0 {vb} 10n 100p 100p 4.9n 10n)
XBCLK  CLK_S   VSS VSS VB VB CLK sky130_fd_sc_hd__buf_2
VRST   RST_S   VSS PWL(0 0 22n 0 22.1n {vb})
VSTART START_S VSS PWL(0 0 27n 0 27.1n {vb})

* ---------------------------------------------------------------- controller
* Both input thresholds sit at VDD/2. A band between them gives an unknown
* state on every edge, and Icarus takes 1 to x and x to 0 as two clock edges.
* The 300 ps cosim delay stands for the clock-to-output of the flip-flops.
.model adc_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dac_out dac_bridge out_low=0 out_high={vb} out_undef={vb/2} t_rise=100p t_fall=100p
.model march   d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/march.vvp"]

Aadc [CLK RST_S START_S QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB0]
+    [clk_d rst_d start_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] adc_in

* The Icarus link carries 32 bits a port, so the outputs leave as two ports
* (22 macro pins, 16 status bits) in one list.
Actl [clk_d rst_d start_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+    [re_d we_d ra5_d ra4_d ra3_d ra2_d ra1_d ra0_d wa5_d wa4_d wa3_d wa2_d wa1_d wa0_d
+     d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+     done_d pass_d fa5_d fa4_d fa3_d fa2_d fa1_d fa0_d
+     ec7_d ec6_d ec5_d ec4_d ec3_d ec2_d ec1_d ec0_d] march

* ---------------------------------------------------------------- macro pins
Adre  [re_d]  [RE_S]  dac_out
Adwe  [we_d]  [WE_S]  dac_out
Adra5 [ra5_d] [RA5_S] dac_out
Adra4 [ra4_d] [RA4_S] dac_out
Adra3 [ra3_d] [RA3_S] dac_out
Adra2 [ra2_d] [RA2_S] dac_out
Adra1 [ra1_d] [RA1_S] dac_out
Adra0 [ra0_d] [RA0_S] dac_out
Adwa5 [wa5_d] [WA5_S] dac_out
Adwa4 [wa4_d] [WA4_S] dac_out
Adwa3 [wa3_d] [WA3_S] dac_out
Adwa2 [wa2_d] [WA2_S] dac_out
Adwa1 [wa1_d] [WA1_S] dac_out
Adwa0 [wa0_d] [WA0_S] dac_out
Add7  [d7_d]  [D7_S]  dac_out
Add6  [d6_d]  [D6_S]  dac_out
Add5  [d5_d]  [D5_S]  dac_out
Add4  [d4_d]  [D4_S]  dac_out
Add3  [d3_d]  [D3_S]  dac_out
Add2  [d2_d]  [D2_S]  dac_out
Add1  [d1_d]  [D1_S]  dac_out
Add0  [d0_d]  [D0_S]  dac_out

XBRE  RE_S  VSS VSS VB VB RE  sky130_fd_sc_hd__buf_2
XBWE  WE_S  VSS VSS VB VB WE  sky130_fd_sc_hd__buf_2
XBRA5 RA5_S VSS VSS VB VB RA5 sky130_fd_sc_hd__buf_2
XBRA4 RA4_S VSS VSS VB VB RA4 sky130_fd_sc_hd__buf_2
XBRA3 RA3_S VSS VSS VB VB RA3 sky130_fd_sc_hd__buf_2
XBRA2 RA2_S VSS VSS VB VB RA2 sky130_fd_sc_hd__buf_2
XBRA1 RA1_S VSS VSS VB VB RA1 sky130_fd_sc_hd__buf_2
XBRA0 RA0_S VSS VSS VB VB RA0 sky130_fd_sc_hd__buf_2
XBWA5 WA5_S VSS VSS VB VB WA5 sky130_fd_sc_hd__buf_2
XBWA4 WA4_S VSS VSS VB VB WA4 sky130_fd_sc_hd__buf_2
XBWA3 WA3_S VSS VSS VB VB WA3 sky130_fd_sc_hd__buf_2
XBWA2 WA2_S VSS VSS VB VB WA2 sky130_fd_sc_hd__buf_2
XBWA1 WA1_S VSS VSS VB VB WA1 sky130_fd_sc_hd__buf_2
XBWA0 WA0_S VSS VSS VB VB WA0 sky130_fd_sc_hd__buf_2
XBD7  D7_S  VSS VSS VB VB D7  sky130_fd_sc_hd__buf_2
XBD6  D6_S  VSS VSS VB VB D6  sky130_fd_sc_hd__buf_2
XBD5  D5_S  VSS VSS VB VB D5  sky130_fd_sc_hd__buf_2
XBD4  D4_S  VSS VSS VB VB D4  sky130_fd_sc_hd__buf_2
XBD3  D3_S  VSS VSS VB VB D3  sky130_fd_sc_hd__buf_2
XBD2  D2_S  VSS VSS VB VB D2  sky130_fd_sc_hd__buf_2
XBD1  D1_S  VSS VSS VB VB D1  sky130_fd_sc_hd__buf_2
XBD0  D0_S  VSS VSS VB VB D0  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- macro
XDUT CLK RE WE RA0 RA1 RA2 RA3 RA4 RA5 WA0 WA1 WA2 WA3 WA4 WA5
+ D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS window16

XLQ0 Q0 VSS VSS VB VB QB0 sky130_fd_sc_hd__buf_2
XLQ1 Q1 VSS VSS VB VB QB1 sky130_fd_sc_hd__buf_2
XLQ2 Q2 VSS VSS VB VB QB2 sky130_fd_sc_hd__buf_2
XLQ3 Q3 VSS VSS VB VB QB3 sky130_fd_sc_hd__buf_2
XLQ4 Q4 VSS VSS VB VB QB4 sky130_fd_sc_hd__buf_2
XLQ5 Q5 VSS VSS VB VB QB5 sky130_fd_sc_hd__buf_2
XLQ6 Q6 VSS VSS VB VB QB6 sky130_fd_sc_hd__buf_2
XLQ7 Q7 VSS VSS VB VB QB7 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- status
Adone [done_d] [DONE] dac_out
Apass [pass_d] [PASS] dac_out
Afa5  [fa5_d]  [FA5]  dac_out
Afa4  [fa4_d]  [FA4]  dac_out
Afa3  [fa3_d]  [FA3]  dac_out
Afa2  [fa2_d]  [FA2]  dac_out
Afa1  [fa1_d]  [FA1]  dac_out
Afa0  [fa0_d]  [FA0]  dac_out
Aec7  [ec7_d]  [EC7]  dac_out
Aec6  [ec6_d]  [EC6]  dac_out
Aec5  [ec5_d]  [EC5]  dac_out
Aec4  [ec4_d]  [EC4]  dac_out
Aec3  [ec3_d]  [EC3]  dac_out
Aec2  [ec2_d]  [EC2]  dac_out
Aec1  [ec1_d]  [EC1]  dac_out
Aec0  [ec0_d]  [EC0]  dac_out

* Device bypass skips a transistor's evaluation while its terminal voltages
* stay within the tolerances. The march's figure is the controller's error
* count, and a 150 ns part of the run at tt took 12% less time with it.
.options klu bypass=1

* 162 cycles from start, with a few to spare
.tran 200p 1700n 0 1n

.control
save done pass fa5 fa4 fa3 fa2 fa1 fa0 ec7 ec6 ec5 ec4 ec3 ec2 ec1 ec0
run

* result bits at the end of the run
let last = length(time) - 1
let finished = v(done)[last] gt $&vh
let passed = v(pass)[last] gt $&vh
let address = 0
let count = 0
let address = address + 1 * (v(fa0)[last] gt $&vh)
let address = address + 2 * (v(fa1)[last] gt $&vh)
let address = address + 4 * (v(fa2)[last] gt $&vh)
let address = address + 8 * (v(fa3)[last] gt $&vh)
let address = address + 16 * (v(fa4)[last] gt $&vh)
let address = address + 32 * (v(fa5)[last] gt $&vh)
let count = count + 1 * (v(ec0)[last] gt $&vh)
let count = count + 2 * (v(ec1)[last] gt $&vh)
let count = count + 4 * (v(ec2)[last] gt $&vh)
let count = count + 8 * (v(ec3)[last] gt $&vh)
let count = count + 16 * (v(ec4)[last] gt $&vh)
let count = count + 32 * (v(ec5)[last] gt $&vh)
let count = count + 64 * (v(ec6)[last] gt $&vh)
let count = count + 128 * (v(ec7)[last] gt $&vh)

* A run that never finished counts as one more error. 64 is printed as the
* failing address of a passing run, since no word has that address.
let errors = count + 1 - finished
let fail_address = address * (1 - passed) + 64 * passed
echo "errors = $&errors"
echo "fail_address = $&fail_address"
rusage cputime
.endc

.end
