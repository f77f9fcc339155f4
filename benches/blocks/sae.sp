* sae: sense enable delay across corners
* ---------------------------------------------------------------------------
* sae.sp    SAE delay, DONE timing and EN gating
* ---------------------------------------------------------------------------

.csparam vh={vdd/2}

* supplies
Vdd   VDD  0 {vdd}
Vbb   VBB  0 {vdd}

* stimulus through kit buffers
* IN is the buffered clock. EN is the latched read enable, which changes only
* while the clock is low, and is low in the third cycle.
Vin   INS  0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Ven   ENS  0 PWL(0 {vdd}  20.95n {vdd}  21.05n 0  30.95n 0  31.05n {vdd})
Xbi   INS  0 0 VBB VBB IN sky130_fd_sc_hd__buf_2
Xbe   ENS  0 0 VBB VBB EN sky130_fd_sc_hd__buf_2

* device under test
* RUN, PRE_B in the macro, is the clock here too.
Xdut  IN IN EN WLOFF DONE SAE WLR VDD 0 sae_delay
* replica wordline load, a quarter of a macro wordline
Cwlr  WLR  0 10.88f
Xgwlr 0 WLR 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 ad=0 as=0 pd=0 ps=0
Csae  SAE  0 100f
Cdone DONE 0 20f
Cwoff WLOFF 0 5f

.tran 5p 40n
.save v(in) v(en) v(sae) v(done) v(wloff)

.control
run

* delays, first cycle
meas tran in_sae  trig v(in) val=$&vh rise=1 targ v(sae)  val=$&vh rise=1
meas tran in_done trig v(in) val=$&vh rise=1 targ v(done) val=$&vh rise=1
meas tran in_wloff trig v(in) val=$&vh rise=1 targ v(wloff) val=$&vh rise=1
meas tran sae_off trig v(in) val=$&vh fall=1 targ v(sae)  val=$&vh fall=1
meas tran done_off trig v(in) val=$&vh fall=1 targ v(done) val=$&vh fall=1
let in_sae_ns = in_sae*1e9
let in_done_ns = in_done*1e9
let in_wloff_ns = in_wloff*1e9
let sae_off_ns = sae_off*1e9
let done_off_ns = done_off*1e9

* gating
* SAE and DONE must be high late in every high phase, except SAE in the
* third cycle, and both must be low late in every low phase.
meas tran sae1  find v(sae)  at=9.5n
meas tran sae2  find v(sae)  at=19.5n
meas tran sae3  max  v(sae)  from=24n to=30n
meas tran sae4  find v(sae)  at=39.5n
meas tran done3 find v(done) at=29.5n
meas tran low1  find v(sae)  at=14.5n
meas tran low2  find v(done) at=14.5n
meas tran low3  find v(sae)  at=34.5n
meas tran low4  find v(done) at=34.5n
let errors = (sae1 lt $&vh) + (sae2 lt $&vh) + (sae3 gt $&vh) + (sae4 lt $&vh) + (done3 lt $&vh)
let errors = errors + (low1 gt $&vh) + (low2 gt $&vh) + (low3 gt $&vh) + (low4 gt $&vh)

echo "in_sae_ns = $&in_sae_ns"
echo "in_done_ns = $&in_done_ns"
echo "in_wloff_ns = $&in_wloff_ns"
echo "sae_off_ns = $&sae_off_ns"
echo "done_off_ns = $&done_off_ns"
echo "errors = $&errors"
.endc

.end
