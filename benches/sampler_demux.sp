LONAR sampler into demux slack bench
* =============================================================================
* sampler_demux.sp    Sampler-to-demux setup and hold slack
* =============================================================================
.include corner.inc
.include cells.inc

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* CK rises (50%) at 100 ps + k x 200 ps. The divider outputs are ideal edges
* placed 15 ps (early) and 40 ps (late) after the clock of their own path,
* the two ends of the divider clock-to-output range.

.param period    = 200p
.param ck_edge   = 20p
.param div_edge  = 15p
.param early     = 15p
.param late      = 40p
.param fall_lag  = 100p
.param vref_dc   = {0.474*vdd}
.param small     = 20m

* -----------------------------------------------------------------------------
* Supply, reference and clocks
* -----------------------------------------------------------------------------

VDD       vdd        0  {vdd}

VREF      vref_src   0  {vref_dc}
Rvref     vref_src   vref  1k
Cvref     vref       0  1p

VCK       ck_src     0  PULSE(0 {vdd} {100p-ck_edge/2} {ck_edge} {ck_edge} {period/2-ck_edge} {period})
VCKB      ckb_src    0  PULSE({vdd} 0 {100p-ck_edge/2} {ck_edge} {ck_edge} {period/2-ck_edge} {period})
Rck       ck_src     ck   50
Rckb      ckb_src    ckb  50
Cck       ck         0  {cwire*cscale}
Cckb      ckb        0  {cwire*cscale}

* divider clocks, one set per path and delay
.subckt divider_clocks CK2 CK2B CK4 CK4B start=0
V2        ck2_src    0  PULSE(0 {vdd} {start-div_edge/2} {div_edge} {div_edge} {period-div_edge} {2*period})
V2B       ck2b_src   0  PULSE({vdd} 0 {start-div_edge/2} {div_edge} {div_edge} {period-div_edge} {2*period})
V4        ck4_src    0  PULSE(0 {vdd} {start-div_edge/2} {div_edge} {div_edge} {2*period-div_edge} {4*period})
V4B       ck4b_src   0  PULSE({vdd} 0 {start-div_edge/2} {div_edge} {div_edge} {2*period-div_edge} {4*period})
R2        ck2_src    CK2   100
R2B       ck2b_src   CK2B  100
R4        ck4_src    CK4   100
R4B       ck4b_src   CK4B  100
.ends divider_clocks

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------
* Bits at 10 Gb/s centred on every CK edge, pattern 1100, so each sampler
* sees 1010. The 500 Ohm sources stand for the fe_gain output.

VIN20     in20_src   0  PULSE({vref_dc-small} {vref_dc+small} {50p-7.5p} 15p 15p {period-15p} {2*period})
VINFULL   infull_src 0  PULSE(0 {vdd} {50p-7.5p} 15p 15p {period-15p} {2*period})
Rin20     in20_src   in20    500
Rinfull   infull_src infull  500
Cin20     in20       0  {cwire*cscale}
Cinfull   infull     0  {cwire*cscale}

* -----------------------------------------------------------------------------
* Samplers and demuxes
* -----------------------------------------------------------------------------
* One sampler per demux. The falling sampler takes CK and CKB swapped, and
* its divider runs from CKB, 100 ps later.

.subckt chain IN VREF CK CKB D CK2 VDD lag=0
Xsampler  IN VREF CK CKB D DB VDD 0 sampler
Xclocks   CK2 CK2B CK4 CK4B divider_clocks start={100p+lag}
Xdemux    D CK2 CK2B CK4 CK4B Q3 Q2 Q1 Q0 VDD 0 demux
Cd        D     0  {cwire*cscale}
Cdb       DB    0  {cwire*cscale}
Cq3       Q3    0  1f
Cq2       Q2    0  1f
Cq1       Q1    0  1f
Cq0       Q0    0  1f
Cck2      CK2   0  {cwire*cscale}
Cck2b     CK2B  0  {cwire*cscale}
Cck4      CK4   0  {cwire*cscale}
Cck4b     CK4B  0  {cwire*cscale}
.ends chain

Xrise20_early    in20    vref  ck   ckb  d_rise20_early    ck2_rise20_early     vdd  chain lag={early}
Xrise20_late     in20    vref  ck   ckb  d_rise20_late     ck2_rise20_late      vdd  chain lag={late}
Xrisefull_early  infull  vref  ck   ckb  d_risefull_early  ck2_risefull_early   vdd  chain lag={early}
Xrisefull_late   infull  vref  ck   ckb  d_risefull_late   ck2_risefull_late    vdd  chain lag={late}
Xfall20_early    in20    vref  ckb  ck   d_fall20_early    ck2_fall20_early     vdd  chain lag={fall_lag+early}
Xfall20_late     in20    vref  ckb  ck   d_fall20_late     ck2_fall20_late      vdd  chain lag={fall_lag+late}
Xfallfull_early  infull  vref  ckb  ck   d_fallfull_early  ck2_fallfull_early   vdd  chain lag={fall_lag+early}
Xfallfull_late   infull  vref  ckb  ck   d_fallfull_late   ck2_fallfull_late    vdd  chain lag={fall_lag+late}

.options klu
.tran 1p 1.6n

.control
run

* -----------------------------------------------------------------------------
* Slack at the first-rank latches
* -----------------------------------------------------------------------------
* Each first-rank latch closes on a CK2 crossing (CK4 switches at the same
* instant when it switches). Four CK2 crossings after the first 0.7 ns cover
* all four first-rank latches and both data polarities. A data value that
* disagrees with the pattern, or a missing edge, ends the run with an error.
* A failed measure leaves its preset of -1 and counts as a missing edge.

let vh = mean(v(vdd)) / 2
let failed = 0
foreach chain rise20_early rise20_late risefull_early risefull_late fall20_early fall20_late fallfull_early fallfull_late
  let setup = 1
  let hold = 1
  let j = 0
  let expect = 1
  while j lt 4
    let tstart = 700p + 200p * j
    let tclose = -1
    let tbefore = -1
    let tafter = -1
    let dclose = -1
    meas tran tclose when v(ck2_$chain)=$&vh cross=1 td=$&tstart
    let tfrom = tclose - 199p
    meas tran tbefore when v(d_$chain)=$&vh cross=1 td=$&tfrom
    meas tran tafter when v(d_$chain)=$&vh cross=1 td=$&tclose
    meas tran dclose find v(d_$chain) at=$&tclose
    let missing = (tclose lt 0) + (tbefore lt 0) + (tafter lt 0) + (tbefore ge tclose)
    if missing gt 0
      let failed = failed + 1
    end
    if abs(dclose - expect * 2 * vh) gt vh
      let failed = failed + 1
    end
    if tclose - tbefore lt setup
      let setup = tclose - tbefore
    end
    if tafter - tclose lt hold
      let hold = tafter - tclose
    end
    let expect = 1 - expect
    let j = j + 1
  end
  let setup_$chain = setup * 1e12
  let hold_$chain = hold * 1e12
end

* worst of the two divider delays
if failed gt 0
  echo "Error: sampler_demux saw $&failed wrong bits or missing data edges"
else
  let setup_slack_rise_20mv_ps = setup_rise20_early + (setup_rise20_late lt setup_rise20_early) * (setup_rise20_late - setup_rise20_early)
  let hold_slack_rise_20mv_ps = hold_rise20_early + (hold_rise20_late lt hold_rise20_early) * (hold_rise20_late - hold_rise20_early)
  let setup_slack_rise_full_ps = setup_risefull_early + (setup_risefull_late lt setup_risefull_early) * (setup_risefull_late - setup_risefull_early)
  let hold_slack_rise_full_ps = hold_risefull_early + (hold_risefull_late lt hold_risefull_early) * (hold_risefull_late - hold_risefull_early)
  let setup_slack_fall_20mv_ps = setup_fall20_early + (setup_fall20_late lt setup_fall20_early) * (setup_fall20_late - setup_fall20_early)
  let hold_slack_fall_20mv_ps = hold_fall20_early + (hold_fall20_late lt hold_fall20_early) * (hold_fall20_late - hold_fall20_early)
  let setup_slack_fall_full_ps = setup_fallfull_early + (setup_fallfull_late lt setup_fallfull_early) * (setup_fallfull_late - setup_fallfull_early)
  let hold_slack_fall_full_ps = hold_fallfull_early + (hold_fallfull_late lt hold_fallfull_early) * (hold_fallfull_late - hold_fallfull_early)

  echo "setup_slack_rise_20mv_ps   = $&setup_slack_rise_20mv_ps"
  echo "hold_slack_rise_20mv_ps    = $&hold_slack_rise_20mv_ps"
  echo "setup_slack_rise_full_ps   = $&setup_slack_rise_full_ps"
  echo "hold_slack_rise_full_ps    = $&hold_slack_rise_full_ps"
  echo "setup_slack_fall_20mv_ps   = $&setup_slack_fall_20mv_ps"
  echo "hold_slack_fall_20mv_ps    = $&hold_slack_fall_20mv_ps"
  echo "setup_slack_fall_full_ps   = $&setup_slack_fall_full_ps"
  echo "hold_slack_fall_full_ps    = $&hold_slack_fall_full_ps"
end
.endc

.end
