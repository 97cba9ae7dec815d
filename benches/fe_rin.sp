fe_rin    fe_term input resistance, gain and replica match
* =============================================================================
* fe_rin.sp    fe_term input resistance, gain and replica match
* =============================================================================
* params.inc: .param zq_code (0 to 31, the ZQ code under test)

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Supplies and code
* -----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
ven      en     0      {vdd}
vzq4     zq4    0      {vdd*(floor(zq_code/16) - 2*floor(zq_code/32))}
vzq3     zq3    0      {vdd*(floor(zq_code/8)  - 2*floor(zq_code/16))}
vzq2     zq2    0      {vdd*(floor(zq_code/4)  - 2*floor(zq_code/8))}
vzq1     zq1    0      {vdd*(floor(zq_code/2)  - 2*floor(zq_code/4))}
vzq0     zq0    0      {vdd*(zq_code           - 2*floor(zq_code/2))}

* -----------------------------------------------------------------------------
* Small-signal copy
* -----------------------------------------------------------------------------
* The pad floats at the trip point, so a 1 A ac current reads Rin in ohms.
iac      0      pad    dc 0 ac 1
xterm    pad    out    en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term
xgain    out    gout   en vdd 0 fe_gain
cgout    gout   0      {4f*cscale}

* -----------------------------------------------------------------------------
* Copies at the two data levels
* -----------------------------------------------------------------------------
vlow     srclow 0      0
rlow     srclow padl   40
xterml   padl   outl   en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term
xgainl   outl   goutl  en vdd 0 fe_gain
cgoutl   goutl  0      {4f*cscale}

vhigh    srchigh 0     {vdd}
rhigh    srchigh padh  40
xtermh   padh   outh   en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term
xgainh   outh   gouth  en vdd 0 fe_gain
cgouth   gouth  0      {4f*cscale}

* -----------------------------------------------------------------------------
* Replica at the same code
* -----------------------------------------------------------------------------
iacr     0      padr   dc 0 ac 1
xrep     padr   zq4 zq3 zq2 zq1 zq0 en vdd 0 zq_replica

.control
op
let trip_v = v(pad)
let rin_low_ohm  = (v(padl) - trip_v) / (-i(vlow))
let rin_high_ohm = (v(padh) - trip_v) / (-i(vhigh))
print trip_v rin_low_ohm rin_high_ohm

ac lin 1 1meg 1meg
let rin_small_ohm = abs(v(pad))
let a1 = abs(v(out) / v(pad))
let replica_rin_ohm = abs(v(padr))
let replica_error_pct = 100 * (replica_rin_ohm - rin_small_ohm) / rin_small_ohm
print rin_small_ohm a1 replica_rin_ohm replica_error_pct

* span of the three points, as a percentage of the lowest
let points = vector(3)
let points[0] = rin_small_ohm
let points[1] = op1.rin_low_ohm
let points[2] = op1.rin_high_ohm
let span_pct = 100 * (vecmax(points) - vecmin(points)) / vecmin(points)
print span_pct
.endc

.end
