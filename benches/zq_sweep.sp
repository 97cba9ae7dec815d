zq_sweep    ZQ replica node for every code and the comparator tap
* =============================================================================
* zq_sweep.sp    ZQ replica node for every code and the comparator tap
* =============================================================================
* params.inc: no values are read, it may be empty

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Tap
* -----------------------------------------------------------------------------
* Kept equal to ztap_high and ztap_low of rx_slice, so that the lane picks
* the code that the comparator would.
.param ztap_high = 149.5k
.param ztap_low  = 150.5k

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
ven      en     0      {vdd}
vzq4     zq4    0      0
vzq3     zq3    0      0
vzq2     zq2    0      0
vzq1     zq1    0      0
vzq0     zq0    0      0

* -----------------------------------------------------------------------------
* Reference, tap and replica
* -----------------------------------------------------------------------------
xvref    vref   en     vdd 0 vref_replica
rtaptop  vdd    tap    {ztap_high*rscale}
rtapbot  tap    vref   {ztap_low*rscale}
ctap     tap    0      {2p*cscale}

rref     vdd    pad    40
xrep     pad    zq4 zq3 zq2 zq1 zq0 en vdd 0 zq_replica

.control
op
let supply = v(vdd)
set supply = $&supply
let zq_tap = v(tap)
let vref_v = v(vref)
print zq_tap vref_v
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let b4 = floor(c/16) - 2*floor(c/32)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let x4 = $supply * b4
  let x3 = $supply * b3
  let x2 = $supply * b2
  let x1 = $supply * b1
  let x0 = $supply * b0
  alter vzq4 dc = $&x4
  alter vzq3 dc = $&x3
  alter vzq2 dc = $&x2
  alter vzq1 dc = $&x1
  alter vzq0 dc = $&x0
  op
  let node = v(pad)
  echo zq_node_$code = $&node
end
.endc

.end
