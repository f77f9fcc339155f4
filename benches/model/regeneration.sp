* regeneration: sense amplifier delay against its input difference
* ---------------------------------------------------------------------------
* regeneration.sp    StrongARM regeneration on the drawn slice
* ---------------------------------------------------------------------------

.include $ROOT/netlist/column_load.sp

* supplies
Vdd    VDD 0 {vdd}
Vbench VB  0 {vdd}
.param wire_scale=1
.param vcm={vdd-0.15}
.param dv=0.02
.csparam vh={vdd/2}

* ---------------------------------------------------------------------------
* bitlines
* ---------------------------------------------------------------------------
* Two decisions 5 ns apart on floating bitlines: the left line lies dv below
* the right one in the first (Q rises), above it in the second (Q falls).
* The bench switches charge the lines and open 0.5 ns before each SAE.
Vbll   BLL_SRC 0 PWL(0 {vcm-dv/2} 4.6n {vcm-dv/2} 4.65n {vcm+dv/2})
Vblr   BLR_SRC 0 PWL(0 {vcm+dv/2} 4.6n {vcm+dv/2} 4.65n {vcm-dv/2})
Vrel   REL 0 PULSE({vdd} 0 0.4n 50p 50p 4.5n 5n)
Sbll   BLL_SRC RBL_L REL 0 release
Sblr   BLR_SRC RBL_R REL 0 release
.model release sw vt={vdd/2} vh=0.1 ron=1k roff=1e13

* precharge held off, and the rows of the column outside the tile
XPRE   RBL_L RBL_R VDD VDD precharge
XLOAD  RBL_L RBL_R VDD VDD VDD VDD RVSS_L RVSS_R VDD VSS column_load
Vground VSS 0 0

* sense enable
Vsae   SAE_IN 0 PULSE(0 {vdd} 0.9n 100p 100p 3n 5n)
XBSAE  SAE_IN 0 0 VB VB SAE sky130_fd_sc_hd__buf_2

* slice reading the left column, share switches held off, both RVSS lines
* lifted and every wordline low
Xslice 0 0 0 0 0 0 0 0 VDD VDD VDD VDD RBL_L RBL_R RVSS_L RVSS_R VDD VDD
+ VDD 0 0 VDD SAE 0 Q VDD VDD VDD VDD 0 slice
.ic v(xslice.xl0_q)=0 v(xslice.xl0_qb)={vdd} v(xslice.xr0_q)=0 v(xslice.xr0_qb)={vdd}
+ v(xslice.xl1_q)=0 v(xslice.xl1_qb)={vdd} v(xslice.xr1_q)=0 v(xslice.xr1_qb)={vdd}
+ v(xslice.xl2_q)=0 v(xslice.xl2_qb)={vdd} v(xslice.xr2_q)=0 v(xslice.xr2_qb)={vdd}
+ v(xslice.xl3_q)=0 v(xslice.xl3_qb)={vdd} v(xslice.xr3_q)=0 v(xslice.xr3_qb)={vdd}
+ v(xslice.xsa_qi)=0 v(xslice.xsa_qbi)={vdd}
Cq     Q 0 20f
XBQ    Q 0 0 VDD VDD QOUT sky130_fd_sc_hd__buf_2

.tran 5p 10n
.save v(SAE) v(Q)

.control
* the small difference first, then the large one
let differences = vector(2)
let differences[0] = 0.02
let differences[1] = 0.2
let k = 0
while k < 2
  let dvnow = differences[k]
  alterparam dv=$&dvnow
  reset
  tran 5p 10n
  meas tran sae_rise when v(SAE)=$&vh rise=1 td=0.5n
  meas tran q_rise when v(Q)=$&vh rise=1 td=0.5n
  meas tran sae_next when v(SAE)=$&vh rise=1 td=5.5n
  meas tran q_fall when v(Q)=$&vh fall=1 td=5.5n
  let rise_ns = (q_rise - sae_rise)*1e9
  let fall_ns = (q_fall - sae_next)*1e9
  let dv_mv = dvnow*1000
  echo "regeneration dv_mv $&dv_mv rise_ns $&rise_ns fall_ns $&fall_ns"
  let k = k + 1
end
.endc

.end
