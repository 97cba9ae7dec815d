enable_fe    front-end enable nets and outputs after EN rises
* =============================================================================
* enable_fe.sp    Front-end enable settling after EN rises
* =============================================================================
* params.inc: .param zq_code (0 to 31, the ZQ code under test)

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Supplies and code
* -----------------------------------------------------------------------------
* Each cell has its own supply source so that its idle current can be read.
vterm    vddt   0      {vdd}
vgain    vddg   0      {vdd}
vrefsup  vddr   0      {vdd}
vctl     vdd    0      {vdd}
vzq4     zq4    0      {vdd*(floor(zq_code/16) - 2*floor(zq_code/32))}
vzq3     zq3    0      {vdd*(floor(zq_code/8)  - 2*floor(zq_code/16))}
vzq2     zq2    0      {vdd*(floor(zq_code/4)  - 2*floor(zq_code/8))}
vzq1     zq1    0      {vdd*(floor(zq_code/2)  - 2*floor(zq_code/4))}
vzq0     zq0    0      {vdd*(zq_code           - 2*floor(zq_code/2))}

* EN rises at 0.5 ns with a 20 ps edge
ven      ensrc  0      pwl(0 0 0.5n 0 0.52n {vdd})
ren      ensrc  en     200

* -----------------------------------------------------------------------------
* DQ front end as in the lane top
* -----------------------------------------------------------------------------
* The far end holds a long high, so the pad falls from VDD to the high data
* level, OUT rises from its held low to the low level and fe_gain's output
* rises from its held low to the high level.
vline    src    0      {vdd}
rline    src    pad    40
cpad     pad    0      {200f*cscale}
xterm    pad    out    en zq4 zq3 zq2 zq1 zq0 vddt 0 fe_term
xgain    out    gout   en vddg 0 fe_gain
xvref    vref   en     vddr 0 vref_replica
cwout    out    0      {cwire*cscale}
cwgout   gout   0      {cwire*cscale}
cwvref   vref   0      {cwire*cscale}

* stand-ins for the IN and VREF inputs of both samplers
csamp    gout   0      {4f*cscale}
csref    vref   0      {4f*cscale}

* tap between VREF and VDD, as in the lane top
rtaphigh vdd    ztap   {149.5k*rscale}
rtaplow  ztap   vref   {150.5k*rscale}
ctap     ztap   0      {10p*cscale}
cwtap    ztap   0      {cwire*cscale}

* -----------------------------------------------------------------------------
* Known state with EN low
* -----------------------------------------------------------------------------
* Every stage of the enable buffers is set, and every node of fe_term, whose
* legs all hang on leakage with EN low: each tap and switch node at the pad,
* each header node at VDD and each footer node at OUT, which is held low.
* With that, and a 1 TOhm shunt on every node, the operating point needs no
* stepping.
.nodeset v(xterm.trunk_b)={vdd} v(xterm.trunk)=0 v(xterm.base_b)={vdd} v(xterm.base)=0
+ v(xterm.enb0)={vdd} v(xterm.en0)=0 v(xterm.ns1)=0 v(xterm.ns2)=0 v(xterm.ns3)=0
+ v(xterm.ns4)=0 v(xterm.ns5)=0
+ v(xterm.nand1)={vdd} v(xterm.leg1)=0 v(xterm.enb1)={vdd} v(xterm.en1)=0
+ v(xterm.nand2)={vdd} v(xterm.leg2)=0 v(xterm.enb2)={vdd} v(xterm.en2)=0
+ v(xterm.nand3)={vdd} v(xterm.leg3)=0 v(xterm.enb3)={vdd} v(xterm.en3)=0
+ v(xterm.nand4)={vdd} v(xterm.leg4)=0 v(xterm.enb4)={vdd} v(xterm.en4)=0
+ v(xterm.nand5)={vdd} v(xterm.leg5)=0 v(xterm.enb5)={vdd} v(xterm.en5)=0
+ v(pad)={vdd} v(out)=0
+ v(xterm.g0)={vdd} v(xterm.g1)={vdd} v(xterm.g2)={vdd} v(xterm.g3)={vdd} v(xterm.g4)={vdd}
+ v(xterm.g5)={vdd} v(xterm.x0)={vdd} v(xterm.x1)={vdd} v(xterm.x2)={vdd} v(xterm.x3)={vdd}
+ v(xterm.x4)={vdd} v(xterm.x5)={vdd} v(xterm.hd0)={vdd} v(xterm.hd1)={vdd} v(xterm.hd2)={vdd}
+ v(xterm.hd3)={vdd} v(xterm.hd4)={vdd} v(xterm.hd5)={vdd} v(xterm.ft0)=0 v(xterm.ft1)=0
+ v(xterm.ft2)=0 v(xterm.ft3)=0 v(xterm.ft4)=0 v(xterm.ft5)=0
+ v(xgain.trunk_b)={vdd} v(xgain.trunk)=0 v(xgain.footer_b)={vdd}
+ v(xgain.enb)={vdd} v(xgain.en_footer)=0
+ v(xvref.trunk_b)={vdd} v(xvref.trunk)=0
+ v(xvref.enb)={vdd} v(xvref.en_footer)=0
.options klu rshunt=1e12 gminsteps=0 srcsteps=0

.control
op
let idle_term_ua = -1e6 * i(vterm)
let idle_gain_ua = -1e6 * i(vgain)
let idle_vref_ua = -1e6 * i(vrefsup)
print idle_term_ua idle_gain_ua idle_vref_ua

tran 1p 10n 0 1p
meas tran en_cross_s when v(en)=0.5*v(vdd) rise=1

* settle time: the last instant after EN outside a band around the final value
let vdd_v = v(vdd)[0]
let last  = length(time) - 1
let after = time gt en_cross_s

* enable nets, 2% of the supply around their rail
foreach net xterm.enb0 xterm.en0 xterm.enb1 xterm.en1 xterm.enb2 xterm.en2 xterm.enb3 xterm.en3 xterm.enb4 xterm.en4 xterm.enb5 xterm.en5 xgain.enb xgain.en_footer xvref.enb xvref.en_footer
  let final = v($net)[last]
  let edge  = vecmax(time * after * (abs(v($net) - final) gt 0.02 * vdd_v))
  let settle_ps_$net = 1e12 * (edge - en_cross_s) * (edge gt en_cross_s)
  let rail_error_mv_$net = 1e3 * abs(final - vdd_v * (final gt 0.5 * vdd_v))
  print settle_ps_$net rail_error_mv_$net
end

* outputs, 1 mV around their final value
foreach net pad out gout vref
  let final = v($net)[last]
  let edge  = vecmax(time * after * (abs(v($net) - final) gt 1e-3))
  let settle_ps_$net = 1e12 * (edge - en_cross_s) * (edge gt en_cross_s)
  let final_v_$net = final
  let tail_mv_$net = 1e3 * vecmax(abs(v($net) - final) * (time gt time[last] - 1e-9))
  print settle_ps_$net final_v_$net tail_mv_$net
end
.endc

.end
