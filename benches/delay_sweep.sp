LONAR delay line code sweep
* =============================================================================
* delay_sweep.sp    Delay, step and skew over all 128 codes
* =============================================================================

.include corner.inc
.include cells.inc

* -----------------------------------------------------------------------------
* Code bits
* -----------------------------------------------------------------------------

.param code = 0
.param b6   = {floor(code/64)}
.param b5   = {floor(code/32) - 2*floor(code/64)}
.param b4   = {floor(code/16) - 2*floor(code/32)}
.param b3   = {floor(code/8)  - 2*floor(code/16)}
.param b2   = {floor(code/4)  - 2*floor(code/8)}
.param b1   = {floor(code/2)  - 2*floor(code/4)}
.param b0   = {code           - 2*floor(code/2)}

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

XDUT    CK_IN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CK CKB VDD 0 delay_line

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
* Starting point
* -----------------------------------------------------------------------------

* The kit's FinFET cards fail a plain Newton start on this many stages, and
* gmin stepping costs several seconds a code. These nodesets give the known
* DC state with the clock low and take the operating point to a few
* iterations. They do not change the solution.
.nodeset v(ck_in)=0 v(clkm)={vdd} v(ck)=0 v(ckb)={vdd}
.nodeset v(xdut.tap0)=0 v(xdut.tap1)=0 v(xdut.tap2)=0 v(xdut.tap3)=0
+ v(xdut.tap4)=0 v(xdut.tap5)=0 v(xdut.tap6)=0 v(xdut.tap7)=0
+ v(xdut.tap8)=0 v(xdut.tap9)=0 v(xdut.tap10)=0 v(xdut.tap11)=0
+ v(xdut.tap12)=0 v(xdut.tap13)=0 v(xdut.tap14)=0 v(xdut.tap15)=0
.nodeset v(xdut.xfine.mid)={vdd} v(xdut.fineout)=0 v(xdut.xbuffer.mid)={vdd}
+ v(xdut.xstage1.mid)={vdd} v(xdut.xstage2.mid)={vdd}
+ v(xdut.xstage3.mid)={vdd} v(xdut.xstage4.mid)={vdd} v(xdut.xstage5.mid)={vdd}
+ v(xdut.xstage6.mid)={vdd} v(xdut.xstage7.mid)={vdd} v(xdut.xstage8.mid)={vdd}
+ v(xdut.xstage9.mid)={vdd} v(xdut.xstage10.mid)={vdd} v(xdut.xstage11.mid)={vdd}
+ v(xdut.xstage12.mid)={vdd} v(xdut.xstage13.mid)={vdd} v(xdut.xstage14.mid)={vdd}
+ v(xdut.xstage15.mid)={vdd}
.nodeset v(xdut.group0)={vdd} v(xdut.group1)={vdd} v(xdut.group2)={vdd} v(xdut.group3)={vdd}
+ v(xdut.mux)=0 v(xdut.true1)=0 v(xdut.true2)={vdd} v(xdut.comp1)={vdd} v(xdut.comp2)=0
.nodeset v(xdut.codeb6)={vdd*(1-b6)} v(xdut.codeb5)={vdd*(1-b5)} v(xdut.codeb4)={vdd*(1-b4)}
+ v(xdut.codeb3)={vdd*(1-b3)} v(xdut.codeb2)={vdd*(1-b2)} v(xdut.codeb1)={vdd*(1-b1)}
+ v(xdut.codeb0)={vdd*(1-b0)}
.nodeset v(xdut.fine2)={vdd*b2} v(xdut.fine1)={vdd*b1} v(xdut.fine0)={vdd*b0}
+ v(xdut.fineb2)={vdd*(1-b2)} v(xdut.fineb1)={vdd*(1-b1)} v(xdut.fineb0)={vdd*(1-b0)}
.nodeset v(xdut.tapsel0)={vdd*(1-b4)*(1-b3)} v(xdut.tapsel1)={vdd*(1-b4)*b3}
+ v(xdut.tapsel2)={vdd*b4*(1-b3)} v(xdut.tapsel3)={vdd*b4*b3}
+ v(xdut.tapselb0)={vdd*(1-(1-b4)*(1-b3))} v(xdut.tapselb1)={vdd*(1-(1-b4)*b3)}
+ v(xdut.tapselb2)={vdd*(1-b4*(1-b3))} v(xdut.tapselb3)={vdd*(1-b4*b3)}
.nodeset v(xdut.groupsel0)={vdd*(1-b6)*(1-b5)} v(xdut.groupsel1)={vdd*(1-b6)*b5}
+ v(xdut.groupsel2)={vdd*b6*(1-b5)} v(xdut.groupsel3)={vdd*b6*b5}
+ v(xdut.groupselb0)={vdd*(1-(1-b6)*(1-b5))} v(xdut.groupselb1)={vdd*(1-(1-b6)*b5)}
+ v(xdut.groupselb2)={vdd*(1-b6*(1-b5))} v(xdut.groupselb3)={vdd*(1-b6*b5)}

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------

* Every code gets its own operating point and a transient that ends just
* after the second rising edge leaves the line, so the first edge has passed
* through every stage before the measured one. Codes 0 and 127 run 120 ps
* longer to catch the falling edge for the skew. A failed measure leaves
* its sentinel of -1, and such a code prints nothing under a figure name.

.control
set noaskquit
setplot const
let index     = 0
let failed    = 0
let previous  = 0
let first     = 0
let last      = 0
let step_max  = -1e3
let step_min  = 1e3
let skew_0    = -1
let skew_127  = -1

while index lt 128
  alterparam code = $&index
  reset
  let tstop = 360e-12 + index*3.2e-12
  if index = 0 | index = 127
    let tstop = tstop + 120e-12
  end
  tran 1p $&tstop

  let half = v(vdd)[0]/2
  let delay = -1
  meas tran delay trig v(ck_in) val=$&half rise=2 targ v(ck) val=$&half rise=2
  let delay_ps = delay*1e12
  set value = "$&delay_ps"

  set skew = "-1"
  if index = 0 | index = 127
    let skew_rise = -1
    let skew_fall = -1
    let ck_rise   = -1
    let ckb_fall  = -1
    let ck_fall   = -1
    let ckb_rise  = -1
    meas tran ck_rise  when v(ck)=$&half  rise=2
    meas tran ckb_fall when v(ckb)=$&half fall=2
    meas tran ck_fall  when v(ck)=$&half  fall=2
    meas tran ckb_rise when v(ckb)=$&half rise=2
    if ck_rise gt 0 & ckb_fall gt 0 & ck_fall gt 0 & ckb_rise gt 0
      let skew_rise = abs(ck_rise - ckb_fall)*1e12
      let skew_fall = abs(ck_fall - ckb_rise)*1e12
      let skew_worst = skew_rise gt skew_fall ? skew_rise : skew_fall
      set skew = "$&skew_worst"
    end
  end

  setplot const
  destroy all

  if $value lt 0
    let failed = failed + 1
    echo "code $&index: delay measure failed"
  else
    echo "delay_$&index = $value"
    if index = 0
      let first = $value
    else
      let step = $value - previous
      let step_max = step gt step_max ? step : step_max
      let step_min = step lt step_min ? step : step_min
    end
    let previous = $value
    let last = $value
  end

  if index = 0
    let skew_0 = $skew
  end
  if index = 127
    let skew_127 = $skew
  end
  let index = index + 1
end

* Summary
if failed = 0
  let range = last - first
  echo "step_max_ps = $&step_max"
  echo "step_min_ps = $&step_min"
  echo "range_ps = $&range"
else
  echo "$&failed codes failed, no step or range printed"
end
if skew_0 ge 0 & skew_127 ge 0
  let skew_worst = skew_0 gt skew_127 ? skew_0 : skew_127
  echo "skew_0_ps = $&skew_0"
  echo "skew_127_ps = $&skew_127"
  echo "skew_ps = $&skew_worst"
else
  echo "skew measure failed"
end
.endc

.end
