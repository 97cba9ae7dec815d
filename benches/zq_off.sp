zq_off    ZQ reference current with the replica disabled
* =============================================================================
* zq_off.sp    ZQ reference current with the replica disabled
* =============================================================================
* params.inc: no values are read, it may be empty

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Replica held off
* -----------------------------------------------------------------------------
* Every code bit is high, so every leg is gated by EN alone.
vdd      vdd    0      {vdd}
ven      en     0      0
vzq4     zq4    0      {vdd}
vzq3     zq3    0      {vdd}
vzq2     zq2    0      {vdd}
vzq1     zq1    0      {vdd}
vzq0     zq0    0      {vdd}

vref40   vdd    top    0
rref     top    pad    40
xrep     pad    zq4 zq3 zq2 zq1 zq0 en vdd 0 zq_replica

.control
op
let zq_off_current_ua = 1e6 * i(vref40)
let zq_off_pad_v = v(pad)
let zq_off_out_v = v(xrep.out)
print zq_off_current_ua zq_off_pad_v zq_off_out_v
.endc

.end
