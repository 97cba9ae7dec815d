LONAR sampler resolve bench
* =============================================================================
* sampler_resolve.sp    Sampler resolve time for a 20 mV input
* =============================================================================
.include corner.inc
.include cells.inc

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* CK rises (50%) at 100 ps + k x 200 ps. IN steps to VREF + 20 mV before
* even edges and to VREF - 20 mV before odd edges, so the set-reset latch
* flips on every edge in both directions.

.param period  = 200p
.param ck_edge = 20p
.param vref_dc = {0.474*vdd}
.param small   = 20m

VDD       vdd        0  {vdd}

VREF      vref_src   0  {vref_dc}
Rvref     vref_src   vref  1k
Cvref     vref       0  1p

VIN       in_src     0  PULSE({vref_dc-small} {vref_dc+small} 0 15p 15p {period-15p} {2*period})
Rin       in_src     in    500
Cin       in         0  {cwire*cscale}

VCK       ck_src     0  PULSE(0 {vdd} {100p-ck_edge/2} {ck_edge} {ck_edge} {period/2-ck_edge} {period})
VCKB      ckb_src    0  PULSE({vdd} 0 {100p-ck_edge/2} {ck_edge} {ck_edge} {period/2-ck_edge} {period})
Rck       ck_src     ck    50
Rckb      ckb_src    ckb   50
Cck       ck         0  {cwire*cscale}
Cckb      ckb        0  {cwire*cscale}

* -----------------------------------------------------------------------------
* Sampler and its demux load
* -----------------------------------------------------------------------------
* The demux clocks are held in the divider reset state.

Xsampler  in vref ck ckb q qb vdd 0 sampler
Xdemux    q 0 vdd 0 vdd q3 q2 q1 q0 vdd 0 demux
Cq        q          0  {cwire*cscale}
Cqb       qb         0  {cwire*cscale}

.tran 1p 1n

.control
run

* -----------------------------------------------------------------------------
* Resolve time
* -----------------------------------------------------------------------------
* Resolve time runs from the 50% point of CK to the moment both set-reset
* latch outputs are within 20% of their rails, the later of the two. Edge 3
* decides +20 mV and edge 4 decides -20 mV. A failed measure leaves its
* preset of -1 and ends the run with an error.

let supply = mean(v(vdd))
let half = supply / 2
let high_level = supply * 0.8
let low_level = supply * 0.2

let edge_plus = -1
let edge_minus = -1
let set_plus = -1
let reset_plus = -1
let set_minus = -1
let reset_minus = -1
meas tran edge_plus when v(ck)=$&half rise=3
meas tran edge_minus when v(ck)=$&half rise=4
meas tran set_plus when v(xsampler.hold_q)=$&high_level rise=1 td=$&edge_plus
meas tran reset_plus when v(xsampler.hold_qb)=$&low_level fall=1 td=$&edge_plus
meas tran set_minus when v(xsampler.hold_qb)=$&high_level rise=1 td=$&edge_minus
meas tran reset_minus when v(xsampler.hold_q)=$&low_level fall=1 td=$&edge_minus

let plus = set_plus
if reset_plus gt plus
  let plus = reset_plus
end
let plus = plus - edge_plus
let minus = set_minus
if reset_minus gt minus
  let minus = reset_minus
end
let minus = minus - edge_minus

let missing = (edge_plus lt 0) + (edge_minus lt 0) + (set_plus lt 0) + (reset_plus lt 0) + (set_minus lt 0) + (reset_minus lt 0)
let late = missing + (plus gt 100p) + (minus gt 100p) + (plus lt 0) + (minus lt 0)
if late gt 0
  echo "Error: sampler_resolve saw no decision within 100 ps"
else
  let resolve_plus_ps = plus * 1e12
  let resolve_minus_ps = minus * 1e12
  let resolve_ps = resolve_plus_ps
  if resolve_minus_ps gt resolve_ps
    let resolve_ps = resolve_minus_ps
  end
  echo "resolve_plus_ps  = $&resolve_plus_ps"
  echo "resolve_minus_ps = $&resolve_minus_ps"
  echo "resolve_ps       = $&resolve_ps"
end
.endc

.end
