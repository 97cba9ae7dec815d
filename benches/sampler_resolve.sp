LONAR sampler resolve and aperture bench
* =============================================================================
* sampler_resolve.sp    Sampler resolve time and aperture offset
* =============================================================================
.include corner.inc
.include cells.inc

* case 0 is the resolve run, cases 1 to 4 the aperture searches
.csparam case         = 0
.csparam search_steps = 8
.csparam small        = 0.02
.csparam full_drive   = 0.166
.include params.inc

* -----------------------------------------------------------------------------
* Supply, reference and data
* -----------------------------------------------------------------------------
* VREF comes from vref_replica and IN from fe_gain. The 40 Ohm on the fe_gain
* input stands for the output of fe_term. The PULSE levels and times of
* VDRIVE are set by the control section.

VDD       vdd        0  {vdd}
VEN       en         0  {vdd}
Xvref     vref en vdd 0 vref_replica

VDRIVE    drive_src  0  DC {0.474*vdd} PULSE({0.474*vdd} {0.474*vdd} 0 15p 15p 1n 2n)
RDRIVE    drive_src  drive  40
Xgain     drive in en vdd 0 fe_gain

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* CK rises (50%) near 75 ps + k x 200 ps.

.subckt clock_driver IN OUT VDD VSS
Npre_p    mid   IN   VDD  VDD  pmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07     $ as the delay line predriver
Npre_n    mid   IN   VSS  VSS  nmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07     $ as the delay line predriver
Ndrive_p  OUT   mid  VDD  VDD  pmos_slvt nfin=6 nf=1  asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07     $ as the delay line output driver
Ndrive_n  OUT   mid  VSS  VSS  nmos_slvt nfin=6 nf=1  asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07     $ as the delay line output driver
Cw_mid    mid   VSS  {cwire*cscale}
.ends clock_driver

VCK       ck_src     0  PULSE(0 {vdd} 60p 15p 15p 85p 200p)
VCKB      ckb_src    0  PULSE({vdd} 0 60p 15p 15p 85p 200p)
Xck       ck_src  ck  vdd 0 clock_driver
Xckb      ckb_src ckb vdd 0 clock_driver

* -----------------------------------------------------------------------------
* Samplers
* -----------------------------------------------------------------------------
* The falling sampler shares IN, VREF and both clocks as in the lane. Both
* figures are taken at the set-reset latch, ahead of the output latch, which
* is opaque while CK is high, so Q and QB carry only their wire load.

Xdut      in vref ck  ckb q  qb  vdd 0 sampler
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
* The inner nodes of fe_gain and vref_replica get theirs from params.inc.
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
* Drive levels
* -----------------------------------------------------------------------------
* The levels are found on fe_gain itself, whichever its polarity. A full-
* swing bit is the budget's pad swing of 166 mV at the fe_gain input, which
* takes fe_gain to its output limits.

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
let minus_small = 0 - small
meas dc drive_low when difference=minus_small
set drive_zero = "$&drive_zero"
set drive_high = "$&drive_high"
set drive_low = "$&drive_low"
destroy all

* The full-swing sweeps start at the zero level and walk out, so each point
* starts from the one before.
let polarity = 1
if $drive_high lt $drive_zero
  let polarity = -1
end
let level = $drive_zero + polarity * full_drive
set level = "$&level"
let increment = polarity * 5m
set increment = "$&increment"
dc vdrive $drive_zero $level $increment
let full_high = v(in)[length(v(in)) - 1] - v(vref)[length(v(in)) - 1]
set full_high = "$&full_high"
destroy all
let level = $drive_zero - polarity * full_drive
set level = "$&level"
let increment = 0 - polarity * 5m
set increment = "$&increment"
dc vdrive $drive_zero $level $increment
let full_low = v(in)[length(v(in)) - 1] - v(vref)[length(v(in)) - 1]
set full_low = "$&full_low"
destroy all
echo "levels $drive_zero $drive_high $drive_low $full_high $full_low"

* -----------------------------------------------------------------------------
* Resolve run
* -----------------------------------------------------------------------------
* IN is VREF - small at the first CK edge, VREF + small at the second and
* VREF - small at the third, changing near each CK falling edge.

if case eq 0
  alter @vdrive[pulse] = [ $drive_low $drive_high 162.5p 15p 15p 185p 400p ]
  tran 1p 570p
  set wr_vecnames
  set wr_singlescale
  wrdata resolve.txt v(ck) v(xdut.hold_q) v(xdut.hold_qb) v(in) v(vref)
  destroy all
end

* -----------------------------------------------------------------------------
* Aperture search
* -----------------------------------------------------------------------------
* A step in IN (cases 1 and 2 from -small to +small and back, cases 3 and 4
* full swing up and down) is placed with its drive midpoint 50 ps either side
* of the first CK edge, then bisected. Each step prints the drive midpoint,
* the CK crossing and the StrongARM outputs (out_ref - out_in) before CK
* falls. The first step also prints the delay from the drive midpoint to
* the IN midpoint, taken there because the edge is clear of the kick.

if case gt 0
  if case eq 1
    set before = $drive_low
    set after = $drive_high
    let middle_level = 0
  end
  if case eq 2
    set before = $drive_high
    set after = $drive_low
    let middle_level = 0
  end
  let level_high = $drive_zero + polarity * full_drive
  let level_low = $drive_zero - polarity * full_drive
  if case eq 3
    set before = "$&level_low"
    set after = "$&level_high"
    let middle_level = ($full_high + $full_low) / 2
  end
  if case eq 4
    set before = "$&level_high"
    set after = "$&level_low"
    let middle_level = ($full_high + $full_low) / 2
  end
  let early = 25p
  let late = 125p
  let step = 0
  while step lt search_steps + 2
    let midpoint = (early + late) / 2
    if step eq 0
      let midpoint = 25p
    end
    if step eq 1
      let midpoint = 125p
    end
    let start = midpoint - 7.5p
    alter @vdrive[pulse] = [ $before $after $&start 15p 15p 1n 2n ]
    tran 1p 150p
    let half = v(vdd)[0] / 2
    meas tran clock_edge when v(ck)=half rise=1
    let decision = v(xdut.out_ref)[length(time) - 1] - v(xdut.out_in)[length(time) - 1]
    if step eq 0
      let crossing = v(vref)[0] + middle_level
      meas tran data_edge when v(in)=crossing cross=1
      let data_delay = data_edge - midpoint
      echo "aperture_delay $&data_delay"
    end
    set clock_edge = "$&clock_edge"
    set decision = "$&decision"
    set midpoint = "$&midpoint"
    destroy all
    echo "aperture_step $&step $midpoint $clock_edge $decision"
    if step gt 1
      let taken = ($decision gt 0) eq ((case eq 1) + (case eq 3))
      if taken
        let early = $midpoint
      else
        let late = $midpoint
      end
    end
    let step = step + 1
  end
end
.endc

.end
