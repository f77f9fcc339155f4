* offset bench: sense amplifier input offset of the slice, floating bitlines
* ---------------------------------------------------------------------------
* offset.sp    sense amplifier input offset by binary search
* ---------------------------------------------------------------------------

.include $ROOT/netlist/slice.sp
.include $ROOT/netlist/column_load.sp
.include $ROOT/cells/precharge.sp

* supplies
Vdd    VDD 0 {vdd}
Vbench VB  0 {vdd}
.param wire_scale=1
.csparam vh={vdd/2}
.csparam vref={vdd-0.12}

* The search is repeated on the same sample only at 1.8 V, where the row on
* the repeat is judged, to spare a second search at the other corners.
.csparam passes={1 + (abs(vdd - 1.8) < 0.001)}

* ---------------------------------------------------------------------------
* bitlines
* ---------------------------------------------------------------------------
* Each RBL is charged through a bench switch to vref + d/2 (left) or
* vref - d/2 (right) and released 0.6 ns before SAE, so the input pair's
* kick-back lands on floating bitlines of the array's capacitance. The search
* sets the two sources with alter between runs.
Vbll   BLL_SRC 0 DC {vdd-0.12}
Vblr   BLR_SRC 0 DC {vdd-0.12}
Vrel   REL 0 PULSE({vdd} 0 0.4n 50p 50p 10n 20n)
Sbll   BLL_SRC RBL_L REL 0 release
Sblr   BLR_SRC RBL_R REL 0 release
.model release sw vt={vdd/2} vh=0.1 ron=1k roff=1e13

* precharge held off, and the rows of the column outside the tile
XPRE   RBL_L RBL_R VDD VDD precharge
XLOAD  RBL_L RBL_R VDD VDD VDD VDD RVSS_L RVSS_R VDD VSS column_load
Vground VSS 0 0

* sense enable
Vsae   SAE_IN 0 PULSE(0 {vdd} 0.9n 100p 100p 5n 10n)
XBSAE  SAE_IN 0 0 VB VB SAE sky130_fd_sc_hd__buf_2

* slice reading the right column, share switches held off, both RVSS lines
* lifted and every wordline low
Xslice 0 0 0 0 0 0 0 0 VDD VDD VDD VDD RBL_L RBL_R RVSS_L RVSS_R VDD VDD
+ VDD 0 0 VDD SAE 0 Q VDD VDD VDD VDD 0 slice
.ic v(xslice.xl0.q)=0 v(xslice.xl0.qb)={vdd} v(xslice.xr0.q)=0 v(xslice.xr0.qb)={vdd}
+ v(xslice.xl1.q)=0 v(xslice.xl1.qb)={vdd} v(xslice.xr1.q)=0 v(xslice.xr1.qb)={vdd}
+ v(xslice.xl2.q)=0 v(xslice.xl2.qb)={vdd} v(xslice.xr2.q)=0 v(xslice.xr2.qb)={vdd}
+ v(xslice.xl3.q)=0 v(xslice.xl3.qb)={vdd} v(xslice.xr3.q)=0 v(xslice.xr3.qb)={vdd}
+ v(xslice.xsa.qi)=0 v(xslice.xsa.qbi)={vdd}
Cq     Q 0 20f
XBQ    Q 0 0 VDD VDD QOUT sky130_fd_sc_hd__buf_2

* The step is capped at 20 ps rather than ngspice's default of the 5 ps
* print step, which about halves the run. Eight samples at tt gave the same offset
* with either cap and the 50 give the same sigma, while a 50 ps cap moved
* single samples by up to 0.3 mV.
.tran 5p 5n 0 20p
.save v(Q) v(xslice.xsa.dl) v(xslice.xsa.dr) v(RBL_L) v(RBL_R)

.control
* Search state lives in the constant plot, since every tran opens a new plot.
setplot const
let undecided = 0
let results = vector(2)
let pass = 0
let dlimit = 0.05
let low = 0
let high = 0
let dmid = 0
let step = 0
while pass < passes

  * both ends of the range must decide their own way
  let vleft = $&vref + dlimit/2
  let vright = $&vref - dlimit/2
  alter vbll dc = $&vleft
  alter vblr dc = $&vright
  tran 5p 5n 0 20p
  meas tran qpositive find v(Q) at=4.9n
  if qpositive > $&vh
    let const.undecided = undecided + 1
  end
  let vleft = $&vref - dlimit/2
  let vright = $&vref + dlimit/2
  alter vbll dc = $&vleft
  alter vblr dc = $&vright
  tran 5p 5n 0 20p
  meas tran qnegative find v(Q) at=4.9n
  if qnegative < $&vh
    let const.undecided = undecided + 1
  end

  * Q is 1 while d lies below the offset
  * The upper end sits 0.2 mV past the range, so that no step lands on d = 0,
  * where a mismatch-free latch has no reason to resolve. Ten steps leave
  * 0.1 mV, and the 4 ns after SAE let the drawn latch resolve the smallest.
  let const.low = -dlimit
  let const.high = dlimit + 0.0002
  let const.step = 0
  while step < 10
    let const.dmid = (low + high)/2
    let vleft = $&vref + dmid/2
    let vright = $&vref - dmid/2
    alter vbll dc = $&vleft
    alter vblr dc = $&vright
    tran 5p 5n 0 20p
    meas tran qend  find v(Q) at=4.9n
    meas tran dlend find v(xslice.xsa.dl) at=4.9n
    meas tran drend find v(xslice.xsa.dr) at=4.9n

    * a decision leaves exactly one of DL and DR high, and Q with DR
    if abs(dlend - drend) < $&vh
      let const.undecided = undecided + 1
    end
    if abs(qend - drend) > $&vh
      let const.undecided = undecided + 1
    end

    if qend > $&vh
      let const.low = dmid
    else
      let const.high = dmid
    end
    let const.step = step + 1
  end

  let const.results[pass] = (low + high)/2*1000
  let const.pass = pass + 1
end

* A missed decision must void the run, so a measure that cannot succeed is
* run and its result used.
let offset_mv = results[0]
if undecided > 0
  echo "offset search: $&undecided firings without a decision"
  meas tran no_decision when v(Q)=100 rise=1
  let offset_mv = no_decision
end

echo "offset_mv = $&offset_mv"
if passes > 1
  let offset_repeat_mv = abs(results[0] - results[1])
  echo "offset_repeat_mv = $&offset_repeat_mv"
end
.endc
.end
