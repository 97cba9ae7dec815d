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

* Enable buffers at their state for EN low, because at ff and -40 C the
* operating point failed from 0 V with every device off.
.nodeset v(xrep.xgain.trunk)=0 v(xrep.xgain.trunk_b)={vdd} v(xrep.xgain.enb)={vdd}
+ v(xrep.xgain.footer_b)={vdd} v(xrep.xgain.en_footer)=0
+ v(xrep.xterm.trunk)=0 v(xrep.xterm.trunk_b)={vdd} v(xrep.xterm.base)=0
+ v(xrep.xterm.base_b)={vdd} v(xrep.xterm.en0)=0 v(xrep.xterm.enb0)={vdd}
+ v(xrep.xterm.nand1)={vdd} v(xrep.xterm.nand2)={vdd} v(xrep.xterm.nand3)={vdd}
+ v(xrep.xterm.nand4)={vdd} v(xrep.xterm.nand5)={vdd}
+ v(xrep.xterm.leg1)=0 v(xrep.xterm.leg2)=0 v(xrep.xterm.leg3)=0 v(xrep.xterm.leg4)=0 v(xrep.xterm.leg5)=0
+ v(xrep.xterm.en1)=0 v(xrep.xterm.en2)=0 v(xrep.xterm.en3)=0 v(xrep.xterm.en4)=0 v(xrep.xterm.en5)=0
+ v(xrep.xterm.enb1)={vdd} v(xrep.xterm.enb2)={vdd} v(xrep.xterm.enb3)={vdd}
+ v(xrep.xterm.enb4)={vdd} v(xrep.xterm.enb5)={vdd}

.control
op
let zq_off_current_ua = 1e6 * i(vref40)
let zq_off_pad_v = v(pad)
let zq_off_out_v = v(xrep.out)
print zq_off_current_ua zq_off_pad_v zq_off_out_v
.endc

.end
