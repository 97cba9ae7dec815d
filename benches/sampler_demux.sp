LONAR sampler into demux slack bench
* =============================================================================
* sampler_demux.sp    Sampler-to-demux setup and hold slack
* =============================================================================
.include corner.inc
.include cells.inc

.param small_high = {0.474*vdd}
.param small_low  = {0.474*vdd}
.param full_high  = {0.474*vdd}
.param full_low   = {0.474*vdd}
.csparam small      = 0.02
.csparam full_drive = 0.166
.csparam from_state = 0
.include params.inc

* -----------------------------------------------------------------------------
* Supply, reference and clocks
* -----------------------------------------------------------------------------
* CK rises (50%) near 115 ps + n x 200 ps. The clock drivers copy the delay
* line output stage and carry the lane's load: both samplers, a divider and
* the wire.

VDD       vdd        0  {vdd}
VEN       en         0  {vdd}
Xvref     vref en vdd 0 vref_replica

.subckt clock_driver IN OUT VDD VSS
Npre_p    mid   IN   VDD  VDD  pmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07     $ as the delay line predriver
Npre_n    mid   IN   VSS  VSS  nmos_slvt nfin=3 nf=1  asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07     $ as the delay line predriver
Ndrive_p  OUT   mid  VDD  VDD  pmos_slvt nfin=6 nf=1  asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07     $ as the delay line output driver
Ndrive_n  OUT   mid  VSS  VSS  nmos_slvt nfin=6 nf=1  asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07     $ as the delay line output driver
Cw_mid    mid   VSS  {cwire*cscale}
.ends clock_driver

VCK       ck_src     0  PULSE(0 {vdd} 100p 15p 15p 85p 200p)
VCKB      ckb_src    0  PULSE({vdd} 0 100p 15p 15p 85p 200p)
Xck       ck_src  ck  vdd 0 clock_driver
Xckb      ckb_src ckb vdd 0 clock_driver

* divider reset, released about 55 ps before the first CK rising edge
VRST      rst_src    0  PWL(0 {vdd} 45p {vdd} 60p 0)
Nrst1_p   rst_mid  rst_src  vdd  vdd  pmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07     $ reset buffer, light load
Nrst1_n   rst_mid  rst_src  0    0    nmos_slvt nfin=1 nf=1  asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07     $ reset buffer, light load
Nrst2_p   rst      rst_mid  vdd  vdd  pmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07   $ drives both dividers
Nrst2_n   rst      rst_mid  0    0    nmos_slvt nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07   $ drives both dividers

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------
* Sampler bit n is taken at CK edge n by the rising sampler and 100 ps later
* by the falling one, so IN holds it from 50 ps before CK edge n to 50 ps
* before edge n + 1. Bits alternate low and high from a low bit 0. Bits 0 to
* 4 are VREF +- small at IN, bits 5 to 9 full swing (the budget's 166 mV pad
* swing at the fe_gain input, which takes fe_gain to its output limits). The
* control section sets the four drive levels on fe_gain itself.

VDRIVE    drive_src  0  PWL(0 {small_low}
+ 240p {small_low}  255p {small_high} 440p {small_high} 455p {small_low}
+ 640p {small_low}  655p {small_high} 840p {small_high} 855p {small_low}
+ 1040p {small_low} 1055p {full_high} 1240p {full_high} 1255p {full_low}
+ 1440p {full_low}  1455p {full_high} 1640p {full_high} 1655p {full_low}
+ 1840p {full_low}  1855p {full_high})
RDRIVE    drive_src  drive  40
Xgain     drive in en vdd 0 fe_gain

* -----------------------------------------------------------------------------
* Samplers, dividers and demuxes, as in the lane
* -----------------------------------------------------------------------------

Xsamp_r   in vref ck  ckb qr qrb vdd 0 sampler
Xsamp_f   in vref ckb ck  qf qfb vdd 0 sampler
Xdiv_r    ck  rst ckr2 ckr2b ckr4 ckr4b vdd 0 divider
Xdiv_f    ckb rst ckf2 ckf2b ckf4 ckf4b vdd 0 divider
Xdemux_r  qr ckr2 ckr2b ckr4 ckr4b qr3 qr2 qr1 qr0 vdd 0 demux
Xdemux_f  qf ckf2 ckf2b ckf4 ckf4b qf3 qf2 qf1 qf0 vdd 0 demux

Cw_drive  drive    0  {cwire*cscale}
Cw_in     in       0  {cwire*cscale}
Cw_vref   vref     0  {cwire*cscale}
Cw_ck     ck       0  {cwire*cscale}
Cw_ckb    ckb      0  {cwire*cscale}
Cw_rstmid rst_mid  0  {cwire*cscale}
Cw_rst    rst      0  {cwire*cscale}
Cw_qr     qr       0  {cwire*cscale}
Cw_qrb    qrb      0  {cwire*cscale}
Cw_qf     qf       0  {cwire*cscale}
Cw_qfb    qfb      0  {cwire*cscale}
Cw_ckr2   ckr2     0  {cwire*cscale}
Cw_ckr2b  ckr2b    0  {cwire*cscale}
Cw_ckr4   ckr4     0  {cwire*cscale}
Cw_ckr4b  ckr4b    0  {cwire*cscale}
Cw_ckf2   ckf2     0  {cwire*cscale}
Cw_ckf2b  ckf2b    0  {cwire*cscale}
Cw_ckf4   ckf4     0  {cwire*cscale}
Cw_ckf4b  ckf4b    0  {cwire*cscale}
Cqr3      qr3      0  {1f*cscale}
Cqr2      qr2      0  {1f*cscale}
Cqr1      qr1      0  {1f*cscale}
Cqr0      qr0      0  {1f*cscale}
Cqf3      qf3      0  {1f*cscale}
Cqf2      qf2      0  {1f*cscale}
Cqf1      qf1      0  {1f*cscale}
Cqf0      qf0      0  {1f*cscale}

* Known DC state: dividers in reset, the rising sampler precharged, the
* falling sampler holding the low bit 0. The inner nodes of fe_gain and
* vref_replica get theirs from params.inc. The second run holds the sampler
* nodes named here at these values at its start, because the decision of a
* StrongARM left evaluating at DC rests on leakage alone.
.nodeset v(vref)={0.474*vdd}
+ v(ck)=0 v(ckb)={vdd} v(xck.mid)={vdd} v(xckb.mid)=0 v(rst)={vdd} v(rst_mid)=0
+ v(ckr2)=0 v(ckr2b)={vdd} v(ckr4)=0 v(ckr4b)={vdd} v(ckf2)=0 v(ckf2b)={vdd} v(ckf4)=0 v(ckf4b)={vdd}
+ v(xsamp_r.tail)={0.48*vdd} v(xsamp_r.drain_in)={0.94*vdd} v(xsamp_r.drain_ref)={0.94*vdd}
+ v(xsamp_r.out_in)={vdd} v(xsamp_r.out_ref)={vdd} v(xsamp_r.set)=0 v(xsamp_r.reset)=0
+ v(xsamp_r.hold_q)=0 v(xsamp_r.hold_qb)={vdd} v(xsamp_r.store_q)=0 v(xsamp_r.store_qb)={vdd}
+ v(qr)=0 v(qrb)={vdd}
+ v(xsamp_f.out_in)={vdd} v(xsamp_f.out_ref)=0 v(xsamp_f.set)=0 v(xsamp_f.reset)={vdd}
+ v(xsamp_f.tail)=0 v(xsamp_f.drain_in)=0 v(xsamp_f.drain_ref)=0
+ v(xsamp_f.hold_q)=0 v(xsamp_f.hold_qb)={vdd} v(xsamp_f.store_q)=0 v(xsamp_f.store_qb)={vdd}
+ v(qf)=0 v(qfb)={vdd}

.control

* -----------------------------------------------------------------------------
* Drive levels and DC state
* -----------------------------------------------------------------------------
* The deck runs twice. The first run (from_state = 0) finds the drive levels
* on fe_gain, writes the DC state at the end of its sweep and stops. The
* bench gives the levels and that state (as .ic lines) to the second run,
* because at ss and -40 C ngspice found no operating point for the whole
* deck at the new levels from the nodesets, with or without stepping.

if from_state eq 0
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
  let polarity = 1 - 2 * (drive_high lt drive_zero)
  let level_high = drive_zero + polarity * full_drive
  let level_low = drive_zero - polarity * full_drive
  wrnodev state.ic
  echo "small_high_drive = $&drive_high"
  echo "small_low_drive  = $&drive_low"
  echo "full_high_drive  = $&level_high"
  echo "full_low_drive   = $&level_low"
  quit
end

* Every node is held at its .ic value for the operating point, so no
* stepping is needed, and released at the first time step.
option gminsteps=0 srcsteps=0
tran 1p 2.2n

* -----------------------------------------------------------------------------
* Slack at the first-rank latches
* -----------------------------------------------------------------------------
* The first-rank latch that holds bit n closes on the CK2 crossing after
* clock edge n + 1 of its path, and D must then hold bit n. Setup slack runs
* from the D edge before that crossing, hold slack to the D edge after it.
* Bits 1 to 4 are the 20 mV set and bits 5 to 8 the full-swing set. A wrong
* bit or a missing D edge is counted in demux_bit_errors, and the slack is
* printed only when that count is 0.
*
* D is measured on a copy whose last point is flipped, so a D that never
* moves still gives its measures a crossing (at the end of the run, which
* counts as missing) and no measure fails.

let half = mean(v(vdd)) / 2
let points = length(time)
let last = points - 1
let guard_r = v(qr)
let guard_f = v(qf)
let flipped = 2 * half - guard_r[last - 1]
let guard_r[$&last] = $&flipped
let flipped = 2 * half - guard_f[last - 1]
let guard_f[$&last] = $&flipped
let run_end = time[last]
let failed = 0
foreach chain r f
  * a bare name in an if is read as a vector, so the strings are compared
  strcmp other_chain $chain r
  if $other_chain eq 0
    set clock = ck
    set closing = ckr2
    set data = guard_r
  else
    set clock = ckb
    set closing = ckf2
    set data = guard_f
  end
  let setup_small = 1
  let hold_small = 1
  let setup_full = 1
  let hold_full = 1
  let bit = 1
  while bit le 8
    let edge_count = bit + 2
    let clock_edge = -1
    let close = -1
    let before = -1
    let after = -1
    let value = -1
    meas tran clock_edge when v($clock)=half rise=$&edge_count
    meas tran close when v($closing)=half cross=1 td=$&clock_edge
    let from = close - 199p
    meas tran before when $data=half cross=1 td=$&from
    meas tran after when $data=half cross=1 td=$&close
    meas tran value find $data at=$&close
    let expect = bit - 2 * floor(bit / 2)
    let missing = (clock_edge lt 0) + (close lt 0) + (before lt 0) + (before ge close) + (after ge run_end)
    let wrong = abs(value - expect * 2 * half) gt half
    let failed = failed + missing + wrong
    let setup = close - before
    let hold = after - close
    if bit le 4
      let setup_small = setup_small + (setup lt setup_small) * (setup - setup_small)
      let hold_small = hold_small + (hold lt hold_small) * (hold - hold_small)
    else
      let setup_full = setup_full + (setup lt setup_full) * (setup - setup_full)
      let hold_full = hold_full + (hold lt hold_full) * (hold - hold_full)
    end
    let bit = bit + 1
  end
  let setup_small_$chain = setup_small * 1e12
  let hold_small_$chain = hold_small * 1e12
  let setup_full_$chain = setup_full * 1e12
  let hold_full_$chain = hold_full * 1e12
end

echo "demux_bit_errors           = $&failed"
if failed eq 0
  echo "setup_slack_rise_20mv_ps   = $&setup_small_r"
  echo "hold_slack_rise_20mv_ps    = $&hold_small_r"
  echo "setup_slack_rise_full_ps   = $&setup_full_r"
  echo "hold_slack_rise_full_ps    = $&hold_full_r"
  echo "setup_slack_fall_20mv_ps   = $&setup_small_f"
  echo "hold_slack_fall_20mv_ps    = $&hold_small_f"
  echo "setup_slack_fall_full_ps   = $&setup_full_f"
  echo "hold_slack_fall_full_ps    = $&hold_full_f"
end
.endc

.end
