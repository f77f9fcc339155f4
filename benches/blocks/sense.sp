* sense block bench
* ---------------------------------------------------------------------------
* sense.sp    sense amplifier decisions under the macro's SAE edge
* ---------------------------------------------------------------------------

.include $ROOT/cells/precharge.sp
.include $ROOT/cells/rvss_switch.sp
.include $ROOT/netlist/slice.sp
.include $ROOT/netlist/column_load.sp

* supplies
* The sense amplifier under test has a supply of its own for its energy.
Vdd    VDD    0 {vdd}
Vsa    VDD_SA 0 {vdd}
Vbench VB     0 {vdd}
.param wire_scale=1
.param vcm={vdd-0.15}
.csparam vh={vdd/2}

* ---------------------------------------------------------------------------
* SAE as in the macro
* ---------------------------------------------------------------------------
* The project's SAE driver fires from the clock and drives the line of the
* 32 by 32 macro: its wire and 16 sense amplifiers, 15 of them deciding on
* fixed inputs.
Vclk   CLK_IN 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
XBCLK  CLK_IN 0 0 VB VB CLK sky130_fd_sc_hd__buf_2
XSAE   CLK CLK VDD WLOFF DONE SAE WLR VDD 0 sae_delay
* replica wordline load, a quarter of a macro wordline
CWLR   WLR 0 {10.88f*wire_scale}
XGWLR  0 WLR 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 ad=0 as=0 pd=0 ps=0
CWSAE  SAE 0 {40.2f*wire_scale}
Vldl   LDL 0 {vcm-0.05}
Vldr   LDR 0 {vcm+0.05}
XLD1   LDL LDR SAE 0 QL1  VDD 0 sense_amp
XLD2   LDL LDR SAE 0 QL2  VDD 0 sense_amp
XLD3   LDL LDR SAE 0 QL3  VDD 0 sense_amp
XLD4   LDL LDR SAE 0 QL4  VDD 0 sense_amp
XLD5   LDL LDR SAE 0 QL5  VDD 0 sense_amp
XLD6   LDL LDR SAE 0 QL6  VDD 0 sense_amp
XLD7   LDL LDR SAE 0 QL7  VDD 0 sense_amp
XLD8   LDL LDR SAE 0 QL8  VDD 0 sense_amp
XLD9   LDL LDR SAE 0 QL9  VDD 0 sense_amp
XLD10  LDL LDR SAE 0 QL10 VDD 0 sense_amp
XLD11  LDL LDR SAE 0 QL11 VDD 0 sense_amp
XLD12  LDL LDR SAE 0 QL12 VDD 0 sense_amp
XLD13  LDL LDR SAE 0 QL13 VDD 0 sense_amp
XLD14  LDL LDR SAE 0 QL14 VDD 0 sense_amp
XLD15  LDL LDR SAE 0 QL15 VDD 0 sense_amp

* ---------------------------------------------------------------------------
* bitlines and side
* ---------------------------------------------------------------------------
* Each RBL is charged through a bench switch while the clock is low and
* floats from the rising edge, so the kick-back lands on the array's
* capacitance. Per cycle, difference and side:
*   75 mV (Q 1, Q 0), 20 mV (1, 0), 200 mV (1, 0) on the left column,
*   75 mV (1, 0, 0) on the right column.
* SIDE changes at 57.5 ns, after SAE has fallen, and must not move Q.
.param d1=0.075
.param d2=0.02
.param d3=0.2
Vbll   BLL_SRC 0 PWL(0 {vcm-d1/2}  6.5n {vcm-d1/2}  6.6n {vcm+d1/2}  16.5n {vcm+d1/2}
+                   16.6n {vcm-d2/2} 26.5n {vcm-d2/2} 26.6n {vcm+d2/2} 36.5n {vcm+d2/2}
+                   36.6n {vcm-d3/2} 46.5n {vcm-d3/2} 46.6n {vcm+d3/2} 56.5n {vcm+d3/2}
+                   56.6n {vcm+d1/2} 66.5n {vcm+d1/2} 66.6n {vcm-d1/2})
Vblr   BLR_SRC 0 PWL(0 {vcm+d1/2}  6.5n {vcm+d1/2}  6.6n {vcm-d1/2}  16.5n {vcm-d1/2}
+                   16.6n {vcm+d2/2} 26.5n {vcm+d2/2} 26.6n {vcm-d2/2} 36.5n {vcm-d2/2}
+                   36.6n {vcm+d3/2} 46.5n {vcm+d3/2} 46.6n {vcm-d3/2} 56.5n {vcm-d3/2}
+                   56.6n {vcm-d1/2} 66.5n {vcm-d1/2} 66.6n {vcm+d1/2})
Vrel   REL 0 PULSE({vdd} 0 0.9n 50p 50p 5n 10n)
Sbll   BLL_SRC RBL_L REL 0 release
Sblr   BLR_SRC RBL_R REL 0 release
.model release sw vt={vdd/2} vh=0.1 ron=1k roff=1e13
Vside  SIDE_IN 0 PWL(0 0 57.5n 0 57.6n {vdd})
XBSIDE SIDE_IN 0 0 VB VB SIDE sky130_fd_sc_hd__buf_2

* precharge held off, and the rows of the column outside the tile
XPRE   RBL_L RBL_R VDD VDD precharge
XLOAD  RBL_L RBL_R VDD VDD VDD VDD RVSS_L RVSS_R VDD 0 column_load

* slice with share switches held off, both RVSS lines lifted and every
* wordline low
Xslice 0 0 0 0 0 0 0 0 VDD VDD VDD VDD RBL_L RBL_R RVSS_L RVSS_R VDD VDD
+ VDD 0 0 VDD SAE SIDE Q VDD_SA VDD VDD VDD 0 slice
.ic v(xslice.xl0.q)=0 v(xslice.xl0.qb)={vdd} v(xslice.xr0.q)=0 v(xslice.xr0.qb)={vdd}
+ v(xslice.xl1.q)=0 v(xslice.xl1.qb)={vdd} v(xslice.xr1.q)=0 v(xslice.xr1.qb)={vdd}
+ v(xslice.xl2.q)=0 v(xslice.xl2.qb)={vdd} v(xslice.xr2.q)=0 v(xslice.xr2.qb)={vdd}
+ v(xslice.xl3.q)=0 v(xslice.xl3.qb)={vdd} v(xslice.xr3.q)=0 v(xslice.xr3.qb)={vdd}
+ v(xslice.xsa.qi)=0 v(xslice.xsa.qbi)={vdd}
Cq     Q 0 20f
XBQ    Q 0 0 VDD VDD QOUT sky130_fd_sc_hd__buf_2

.tran 5p 90n
.save v(SAE) v(Q) v(RBL_L) v(RBL_R) v(xslice.xsa.dl) v(xslice.xsa.dr) i(Vsa)

.control
run

* ------------------------------------------------------------ cycles
* expected Q and input difference of each cycle
compose expect values 1 0 1 0 1 0 1 0 0
compose level  values 75 75 20 20 200 200 75 75 75

let errors = 0
let q20 = 0
let q75 = 0
let q200 = 0
let energy_max = 0
let k = 0
while k < 9
  let t0 = k*10n + 1n
  let tnext = t0 + 10n
  let kprev = k - 1
  let before = 0
  if k > 0
    let before = expect[kprev]
  end

  meas tran tsae when v(SAE)=$&vh rise=1 td=$&t0

  * Q holds its last value through the precharge and up to SAE
  meas tran qmin_pre min v(Q) from=$&t0 to=$&tsae
  meas tran qmax_pre max v(Q) from=$&t0 to=$&tsae
  if before = 1
    if qmin_pre < $&vh
      let errors = errors + 1
    end
  else
    if qmax_pre > $&vh
      let errors = errors + 1
    end
  end

  * one edge on a change, none otherwise, and the new value held to the
  * next cycle
  let tsettle = tsae
  if expect[k] <> before
    meas tran tq when v(Q)=$&vh cross=1 td=$&tsae
    let delay = (tq - tsae)*1e9
    let tsettle = tq + 50p
    if level[k] = 20
      if delay > q20
        let q20 = delay
      end
    end
    if level[k] = 75
      if delay > q75
        let q75 = delay
      end
    end
    if level[k] = 200
      if delay > q200
        let q200 = delay
      end
    end
  end
  meas tran qmin_post min v(Q) from=$&tsettle to=$&tnext
  meas tran qmax_post max v(Q) from=$&tsettle to=$&tnext
  if expect[k] = 1
    if qmin_post < $&vh
      let errors = errors + 1
    end
  else
    if qmax_post > $&vh
      let errors = errors + 1
    end
  end

  * energy drawn by the sense amplifier under test over the cycle
  meas tran charge integ i(Vsa) from=$&t0 to=$&tnext
  let energy = -charge*$&vh*2*1e15
  if energy > energy_max
    let energy_max = energy
  end

  let k = k + 1
end

* ------------------------------------------------------------ SAE edge
meas tran sae10 when v(SAE)=0.1*$&vh*2 rise=1 td=1n
meas tran sae90 when v(SAE)=0.9*$&vh*2 rise=1 td=1n
let sae_rise_ps = (sae90 - sae10)*1e12

echo "q20_ns = $&q20"
echo "q75_ns = $&q75"
echo "q200_ns = $&q200"
echo "sae_rise_ps = $&sae_rise_ps"
echo "energy_fj = $&energy_max"
echo "errors = $&errors"
.endc
.end
