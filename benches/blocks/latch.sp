* latch: input latch function, delays, setup and hold
* ---------------------------------------------------------------------------
* latch.sp    input latch function, setup and hold bench
* ---------------------------------------------------------------------------

.csparam vh={vdd/2}
.csparam vtop={vdd}

* supplies
Vdd   VDD  0 {vdd}
Vbb   VBB  0 {vdd}

* stimulus through kit buffers
Vclk  CLKS 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Vd    DS   0 PWL(0 0  0.95n 0  1.05n {vdd}  6.95n {vdd}  7.05n 0  16.95n 0  17.05n {vdd})
Xbc   CLKS 0 0 VBB VBB CLK sky130_fd_sc_hd__buf_2
Xbd   DS   0 0 VBB VBB D   sky130_fd_sc_hd__buf_2

* latch clock pair as in the top, loaded by the clocked gates and line of 30
* more latches, one more than the macro now has
XCKBP CLKB CLK  VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.52 L=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XCKBN CLKB CLK  0   0   sky130_fd_pr__nfet_01v8     W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XCKDP CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.04 L=0.15 ad=1.462 as=1.462 pd=10.58 ps=10.58
XCKDN CLKD CLKB 0   0   sky130_fd_pr__nfet_01v8     W=2.52 L=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
Cckb  CLKB 0 70f
Cckd  CLKD 0 90f

* device under test
Xdut  D CLKB CLKD Q VDD 0 input_latch
Cq    Q    0 30f

.tran 5p 25n
.save v(D) v(CLK) v(Q)

.control
* function and delays
run
let errors = 0
meas tran q1 find v(q) at=4n
meas tran q2 find v(q) at=9.5n
meas tran q3 find v(q) at=14n
meas tran q4 find v(q) at=19.5n
meas tran q5 find v(q) at=24n
let errors = (q1 lt $&vh) + (q2 lt $&vh) + (q3 gt $&vh) + (q4 gt $&vh) + (q5 lt $&vh)
meas tran dq_rise trig v(d) val=$&vh rise=1 targ v(q) val=$&vh rise=1
meas tran cq_fall trig v(clk) val=$&vh fall=1 targ v(q) val=$&vh fall=1
let d_q_ns = dq_rise*1e9
let clk_q_ns = cq_fall*1e9
echo "d_q_ns = $&d_q_ns"
echo "clk_q_ns = $&clk_q_ns"
set function_errors = $&errors
destroy all

* setup and hold searches
* Each search moves one D edge against the CLK rise at 5 ns and keeps the
* passing bound, ten halvings from a 0.8 ns bracket. The offset of the last
* pass is taken at the latch pins. Kinds 0 and 1 are setup of a rising and a
* falling D, kinds 2 and 3 hold of a D that rises or falls after the edge.
* Results cross from each run's plot to the next through shell variables,
* because destroying the plot also drops the vectors made in it.
let worst = vector(4)
foreach kind 0 1 2 3
  let lo = -0.3e-9
  let hi = 0.5e-9
  let best = 1e-9
  let step = 0
  while step lt 10
    let mid = (lo + hi)/2
    if $kind lt 2
      let tedge = 4.95e-9 - mid
    else
      let tedge = 4.95e-9 + mid
    end
    let tramp = tedge + 0.1e-9
    if $kind = 0 | $kind = 2
      alter @vd[pwl] = [ 0 0 $&tedge 0 $&tramp $&vtop 12e-9 $&vtop ]
    else
      alter @vd[pwl] = [ 0 $&vtop $&tedge $&vtop $&tramp 0 12e-9 0 ]
    end
    tran 5p 10n
    meas tran qend find v(q) at=9.5n
    meas tran tclk when v(clk)=$&vh rise=1
    meas tran tdat when v(d)=$&vh cross=1
    if $kind = 0 | $kind = 3
      let pass = qend gt $&vh
    else
      let pass = qend lt $&vh
    end
    if $kind lt 2
      let offset = tclk - tdat
    else
      let offset = tdat - tclk
    end
    set run_pass = $&pass
    set run_offset = $&offset
    destroy all
    if $run_pass
      let hi = mid
      let best = $run_offset
    else
      let lo = mid
    end
    let step = step + 1
  end
  let worst[$kind] = best
end
let setup_ps = 1e12*max(worst[0], worst[1])
let hold_ps = 1e12*max(worst[2], worst[3])
let errors = $function_errors + (setup_ps gt 500) + (hold_ps gt 500)

echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "errors = $&errors"
.endc

.end
