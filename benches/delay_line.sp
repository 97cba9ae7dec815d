LONAR delay line at one code
* =============================================================================
* delay_line.sp    Delay, skew, duty cycle and power at one code
* =============================================================================

* params.inc sets code (0 to 127)

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Supplies and code bits
* -----------------------------------------------------------------------------

.param b6 = {floor(code/64)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8)  - 2*floor(code/16)}
.param b2 = {floor(code/4)  - 2*floor(code/8)}
.param b1 = {floor(code/2)  - 2*floor(code/4)}
.param b0 = {code           - 2*floor(code/2)}

* The line has its own supply so that its power excludes the bench parts
VLINE   VLINE   0       {vdd}
VSUP    VDD     0       {vdd}
VCODE6  CODE6   0       {vdd*b6}
VCODE5  CODE5   0       {vdd*b5}
VCODE4  CODE4   0       {vdd*b4}
VCODE3  CODE3   0       {vdd*b3}
VCODE2  CODE2   0       {vdd*b2}
VCODE1  CODE1   0       {vdd*b1}
VCODE0  CODE0   0       {vdd*b0}

* -----------------------------------------------------------------------------
* GCK source, 5 GHz through two inverters
* -----------------------------------------------------------------------------

VCLK    CLKSRC  0       PULSE(0 {vdd} 20p 15p 15p 85p 200p)
RCLK    CLKSRC  CLKR    50
NPS1    CLKM    CLKR    VDD     VDD  pmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
NNS1    CLKM    CLKR    0       0    nmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
NPS2    CK_IN   CLKM    VDD     VDD  pmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
NNS2    CK_IN   CLKM    0       0    nmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
CCLKM   CLKM    0       {cwire*cscale}
CCK_IN  CK_IN   0       {cwire*cscale}

* -----------------------------------------------------------------------------
* Line and sampler-side load
* -----------------------------------------------------------------------------

XDUT    CK_IN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CK CKB VLINE 0 delay_line

* Each output drives two sampler clock inputs and one divider
NPL1    LOAD1   CK      VDD     VDD  pmos_slvt nfin=20 nf=1 asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
NNL1    LOAD1   CK      0       0    nmos_slvt nfin=20 nf=1 asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
NPL2    LOAD2   CKB     VDD     VDD  pmos_slvt nfin=20 nf=1 asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
NNL2    LOAD2   CKB     0       0    nmos_slvt nfin=20 nf=1 asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06
CL1     CK      0       1f
CL2     CKB     0       1f
CLOAD1  LOAD1   0       {cwire*cscale}
CLOAD2  LOAD2   0       {cwire*cscale}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

* Edge 2 is the edge that the sweep measures and edge 7 is far into steady
* clocking, so settle_ps shows what the shorter sweep run leaves out. Power
* is averaged over five whole clock periods. Duty error is the CK high time
* less half the 200 ps period.

.control
set noaskquit
tran 1p 1.75n
let half = v(vdd)[0]/2
let low  = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

let delay      = -1
let delay_late = -1
let ck_rise    = -1
let ck_fall    = -1
let ckb_rise   = -1
let ckb_fall   = -1
let edge_rise  = -1
let edge_fall  = -1
meas tran delay      trig v(ck_in) val=$&half rise=2 targ v(ck) val=$&half rise=2
meas tran delay_late trig v(ck_in) val=$&half rise=7 targ v(ck) val=$&half rise=7
meas tran ck_rise    when v(ck)=$&half  rise=6
meas tran ck_fall    when v(ck)=$&half  fall=6
meas tran ckb_rise   when v(ckb)=$&half rise=6
meas tran ckb_fall   when v(ckb)=$&half fall=6
meas tran edge_rise  trig v(ck) val=$&low  rise=6 targ v(ck) val=$&high rise=6
meas tran edge_fall  trig v(ck) val=$&high fall=6 targ v(ck) val=$&low  fall=6
meas tran line_current avg i(vline) from=0.7n to=1.7n

* Figures
if delay gt 0 & delay_late gt 0
  let delay_ps  = delay*1e12
  let settle_ps = (delay_late - delay)*1e12
  echo "delay_ps = $&delay_ps"
  echo "settle_ps = $&settle_ps"
else
  echo "delay measure failed"
end
if ck_rise gt 0 & ck_fall gt 0 & ckb_rise gt 0 & ckb_fall gt 0
  let skew_rise_ps  = (ck_rise - ckb_fall)*1e12
  let skew_fall_ps  = (ck_fall - ckb_rise)*1e12
  let duty_error_ps = (ck_fall - ck_rise)*1e12 - 100
  echo "skew_rise_ps = $&skew_rise_ps"
  echo "skew_fall_ps = $&skew_fall_ps"
  echo "duty_error_ps = $&duty_error_ps"
else
  echo "skew measure failed"
end
if edge_rise gt 0 & edge_fall gt 0
  let rise_ps = edge_rise*1e12
  let fall_ps = edge_fall*1e12
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
else
  echo "edge measure failed"
end
let power_mw = -line_current*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"
.endc

.end
