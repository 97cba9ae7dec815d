LONAR sampler offset bench
* =============================================================================
* sampler_offset.sp    Sampler threshold search, one mismatch draw
* =============================================================================
.include corner.inc
.include cells.inc

.csparam search_steps = 11
.csparam search_span  = 0.25
.csparam small        = 0.02
.include params.inc

* -----------------------------------------------------------------------------
* Supply, reference and data
* -----------------------------------------------------------------------------
* VREF comes from vref_replica and IN from fe_gain, so both inputs see the
* source impedance of the lane. The 40 Ohm on the fe_gain input stands for
* the output of fe_term.

VDD       vdd        0  {vdd}
VEN       en         0  {vdd}
Xvref     vref en vdd 0 vref_replica

VDRIVE    drive_src  0  DC {0.474*vdd}
RDRIVE    drive_src  drive  40
Xgain     drive in en vdd 0 fe_gain

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* CK rises (50%) near 45 ps and falls near 145 ps.

.subckt clock_driver IN OUT VDD VSS
Npre_p    mid   IN   VDD  VDD  pmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07     $ as the delay line predriver
Npre_n    mid   IN   VSS  VSS  nmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07     $ as the delay line predriver
Ndrive_p  OUT   mid  VDD  VDD  pmos_slvt nfin=6 nf=1  asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07     $ as the delay line output driver
Ndrive_n  OUT   mid  VSS  VSS  nmos_slvt nfin=6 nf=1  asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07     $ as the delay line output driver
Cw_mid    mid   VSS  {cwire*cscale}
.ends clock_driver

VCK       ck_src     0  PULSE(0 {vdd} 30p 15p 15p 85p 200p)
VCKB      ckb_src    0  PULSE({vdd} 0 30p 15p 15p 85p 200p)
Xck       ck_src  ck  vdd 0 clock_driver
Xckb      ckb_src ckb vdd 0 clock_driver

* -----------------------------------------------------------------------------
* Samplers
* -----------------------------------------------------------------------------
* sampler_dut is the mismatched copy. The falling sampler shares IN, VREF
* and both clocks as in the lane, so its precharge kick is in the offset.
* Q and QB carry only their wire load: the run ends before CK falls, so the
* output latch stays opaque and no load behind it can reach the decision.

Xdut      in vref ck  ckb q  qb  vdd 0 sampler_dut
Xpartner  in vref ckb ck  qf qfb vdd 0 sampler

Cw_drive  drive  0  {cwire*cscale}
Cw_in     in     0  {cwire*cscale}
Cw_vref   vref   0  {cwire*cscale}
Cw_ck     ck     0  {cwire*cscale}
Cw_ckb    ckb    0  {cwire*cscale}
Cw_q      q      0  {cwire*cscale}
Cw_qb     qb     0  {cwire*cscale}
Cw_qf     qf     0  {cwire*cscale}
Cw_qfb    qfb    0  {cwire*cscale}

* Known DC state with CK low: the DUT precharged, the partner holding a one.
* A partner holding a zero moved the result by 0.6 mV at tt, seed 1. The
* inner nodes of fe_gain and vref_replica get theirs from params.inc.
.nodeset v(vref)={0.474*vdd}
+ v(ck)=0 v(ckb)={vdd} v(xck.mid)={vdd} v(xckb.mid)=0
+ v(xdut.tail)={0.48*vdd} v(xdut.drain_in)={0.94*vdd} v(xdut.drain_ref)={0.94*vdd}
+ v(xdut.out_in)={vdd} v(xdut.out_ref)={vdd} v(xdut.set)=0 v(xdut.reset)=0
+ v(xdut.hold_q)={vdd} v(xdut.hold_qb)=0 v(xdut.store_q)={vdd} v(xdut.store_qb)=0
+ v(q)={vdd} v(qb)=0
+ v(xpartner.out_in)=0 v(xpartner.out_ref)={vdd} v(xpartner.set)={vdd} v(xpartner.reset)=0
+ v(xpartner.tail)=0 v(xpartner.drain_in)=0 v(xpartner.drain_ref)=0
+ v(xpartner.hold_q)={vdd} v(xpartner.hold_qb)=0 v(xpartner.store_q)={vdd} v(xpartner.store_qb)=0
+ v(qf)={vdd} v(qfb)=0

.control

* -----------------------------------------------------------------------------
* Drive level for IN at VREF
* -----------------------------------------------------------------------------

op
let sweep_start = v(vref) - 0.03
let sweep_stop = v(vref) + 0.03
set sweep_start = "$&sweep_start"
set sweep_stop = "$&sweep_stop"
destroy all
dc vdrive $sweep_start $sweep_stop 0.5m
let difference = v(in) - v(vref)
meas dc drive_zero when difference=0
meas dc drive_high when difference=small
let drive_span = search_span * abs(drive_high - drive_zero) / small
set drive_zero = "$&drive_zero"
set drive_span = "$&drive_span"
set drive_high = "$&drive_high"
destroy all

* -----------------------------------------------------------------------------
* Threshold search
* -----------------------------------------------------------------------------
* The drive is searched over +-search_span referred to IN through the small-
* signal gain of fe_gain, and fe_gain limits IN beyond that. Every step
* prints the difference IN - VREF at the operating point and the StrongARM
* outputs (out_ref - out_in, positive for a high decision) just before CK
* falls. The search keeps one drive level decided high (above) and one
* decided low (below).

let polarity = 1
if $drive_high lt $drive_zero
  let polarity = -1
end
let above = $drive_zero + polarity * $drive_span
let below = $drive_zero - polarity * $drive_span
let step = 0
while step lt search_steps
  let middle = (above + below) / 2
  alter vdrive dc = $&middle
  tran 1p 115p
  let difference = v(in)[0] - v(vref)[0]
  let decision = v(xdut.out_ref)[length(time) - 1] - v(xdut.out_in)[length(time) - 1]
  set difference = "$&difference"
  set decision = "$&decision"
  destroy all
  echo "offset_step $&step $difference $decision"
  if $decision gt 0
    let above = middle
  else
    let below = middle
  end
  let step = step + 1
end
.endc

.end
