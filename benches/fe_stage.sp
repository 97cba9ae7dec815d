fe_stage    front-end gain, headroom and power
* =============================================================================
* fe_stage.sp    front-end gain, headroom and power
* =============================================================================
* params.inc: .param zq_code (0 to 31, the ZQ code under test)

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Supplies and code
* -----------------------------------------------------------------------------
* Each block has its own supply source so that its power can be read.
vterm    vddt   0      {vdd}
vgain    vddg   0      {vdd}
vrefsup  vddr   0      {vdd}
vctl     vdd    0      {vdd}
ven      en     0      {vdd}
vzq4     zq4    0      {vdd*(floor(zq_code/16) - 2*floor(zq_code/32))}
vzq3     zq3    0      {vdd*(floor(zq_code/8)  - 2*floor(zq_code/16))}
vzq2     zq2    0      {vdd*(floor(zq_code/4)  - 2*floor(zq_code/8))}
vzq1     zq1    0      {vdd*(floor(zq_code/2)  - 2*floor(zq_code/4))}
vzq0     zq0    0      {vdd*(zq_code           - 2*floor(zq_code/2))}

* -----------------------------------------------------------------------------
* Line
* -----------------------------------------------------------------------------
* A 40 Ohm Thevenin source with 15 ps edges. After 2 ns low it sends
* 1010111101001000 at 100 ps a bit, so long runs and single bits both occur.
vline    src    0      pwl(0 0 2n 0 2.015n {vdd} 2.1n {vdd} 2.115n 0 2.2n 0 2.215n {vdd}
+                          2.3n {vdd} 2.315n 0 2.4n 0 2.415n {vdd} 2.8n {vdd} 2.815n 0
+                          2.9n 0 2.915n {vdd} 3.0n {vdd} 3.015n 0 3.2n 0 3.215n {vdd}
+                          3.3n {vdd} 3.315n 0 3.6n 0)
rline    src    pad    40
cpad     pad    0      {200f*cscale}

* -----------------------------------------------------------------------------
* Front end
* -----------------------------------------------------------------------------
xterm    pad    out    en zq4 zq3 zq2 zq1 zq0 vddt 0 fe_term
xgain    out    gout   en vddg 0 fe_gain
cgout    gout   0      {4f*cscale}
xvref    vrefo  en     vddr 0 vref_replica

* copy held at the high data level, for the NMOS headroom
vhigh    srchigh 0     {vdd}
rhigh    srchigh padh  40
xtermh   padh   outh   en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term
xgainh   outh   gouth  en vdd 0 fe_gain
cgouth   gouth  0      {4f*cscale}

* ac copy for the gain of fe_gain
iac      0      pads   dc 0 ac 1
xterms   pads   outs   en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term
xgains   outs   gouts  en vdd 0 fe_gain
cgouts   gouts  0      {4f*cscale}

.control
op
let trip_v = v(pads)
let vref_v = v(vrefo)
let vref_power_mw = -1e3 * i(vrefsup) * v(vddr)
print trip_v vref_v vref_power_mw

* headroom of the base leg, line low (PMOS sources) and high (NMOS sinks)
let source_ma = 1e3 * v(pad) / 40
let sink_ma = -1e3 * i(vhigh)
let pmos_sat_margin_mv = 1e3 * (v(xterm.hd0) - v(out) - abs(@n.xterm.np0[vdssat]))
let nmos_sat_margin_mv = 1e3 * (v(outh) - v(xtermh.ft0) - abs(@n.xtermh.nn0[vdssat]))
print source_ma sink_ma pmos_sat_margin_mv nmos_sat_margin_mv
ac lin 1 1meg 1meg
let a1 = abs(v(outs) / v(pads))
let a2 = abs(v(gouts) / v(outs))
let gate_swing_ratio = abs(v(xterms.g0) / v(pads))
print a1 a2 gate_swing_ratio
tran 1p 3.6n 0 1p
let term_mw = -1e3 * i(vterm) * v(vddt)
let gain_mw = -1e3 * i(vgain) * v(vddg)
let header_mv = 1e3 * (v(vddt) - v(xterm.hd0))
let footer_mv = 1e3 * v(xterm.ft0)
meas tran term_power_mw avg term_mw from=2.0n to=3.6n
meas tran gain_power_mw avg gain_mw from=2.0n to=3.6n
meas tran pad_low_v  find v(pad)  at=1.99n
meas tran out_high_v find v(out)  at=1.99n
meas tran gout_low_v find v(gout) at=1.99n
meas tran pad_high_v find v(pad)  at=2.79n
meas tran out_low_v  find v(out)  at=2.79n
meas tran header_drop_mv max header_mv from=0.5n to=3.6n
meas tran footer_drop_mv max footer_mv from=0.5n to=3.6n
print term_power_mw gain_power_mw header_drop_mv footer_drop_mv
.endc

.end
