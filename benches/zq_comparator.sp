zq_comparator testbench: offset, decision time, INN kickback and leakage
* =============================================================================
* zq_comparator.sp    testbench for the ZQ comparator
* =============================================================================
.include corner.inc
.include cells.inc

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
.param ctap = 10p

VDD  vdd 0 {vdd}

* reference trip point from a unit inverter tied input to output
NREF_P  vref vref vdd vdd  pmos_slvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
NREF_N  vref vref 0   0    nmos_slvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
CREF    vref 0    {1p*cscale}

* INN tap between VREF and VDD, and an unloaded twin as the reference level
RTAP_TOP   vdd  tap   {200k*rscale}
RTAP_BOT   tap  vref  {200k*rscale}
CTAP       tap  0     {ctap*cscale}
RTWIN_TOP  vdd  twin  {200k*rscale}
RTWIN_BOT  twin vref  {200k*rscale}
CTWIN      twin 0     {ctap*cscale}

* INN is fed from the tap or from a stiff source, chosen with alter
RINN_TAP   tap      inn  1
VINN       inn_src  0    0.52
RINN_SRC   inn_src  inn  1e12

* INP as the ZQ node, 40 Ohm to VDD against the replica's 40 Ohm
VINP       inp_dc   0       0.52
VINP_STEP  inp_src  inp_dc  PWL(0 0)
RINP       inp_src  inp     20

* CK from a logic driver
VCK  ck_src 0   PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
RCK  ck_src ck  100

* pin ammeters
VPIN_VDD  vdd  vdd_pin  0
VPIN_INP  inp  inp_pin  0
VPIN_INN  inn  inn_pin  0

X1  inp_pin inn_pin ck out vdd_pin 0  zq_comparator

* logic input on OUT
NLOAD_P  out_load out vdd vdd  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
NLOAD_N  out_load out 0   0    nmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
COUT       out       0  {cwire*cscale}
COUT_LOAD  out_load  0  {cwire*cscale}

* A shunt on every node keeps the transient operating point from failing at ff,
* where some nodes float on femtoamperes. It adds about 10 pA to the leakage.
.options rshunt=1e12

* The SR latch is symmetric and the operating point can land on its
* metastable point, so every transient starts from OUT low.
.ic v(x1.latch)=0 v(x1.latch_b)={vdd}

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
set noaskquit

* Results are kept in the const plot, and each vector must exist there before
* an analysis plot can assign to it.
setplot const
foreach name vdd_v vcm vhalf gate_drop leak_idle leak_mission decision_ps step2 step3 error2 error3 kick_peak_mv out_end reached
  let $name = 0
end

* operating point
op
let const.vdd_v = v(vdd)
let const.vcm = v(twin)
let const.gate_drop = v(inn) - v(twin)
setplot const
destroy all
let vhalf = vdd_v/2
set vhalf = "$&vhalf"
alter vinn dc = $&vcm
alter vinp dc = $&vcm

* leakage with CK low, INP at the ZQ level and with INP pulled to VDD
tran 1p 0.3n 0 1p
meas tran idle_vdd avg i(vpin_vdd) from=0.1n to=0.3n
meas tran idle_inp avg i(vpin_inp) from=0.1n to=0.3n
meas tran idle_inn avg i(vpin_inn) from=0.1n to=0.3n
let const.leak_idle = idle_vdd + idle_inp + idle_inn
setplot const
destroy all
alter vinp dc = $&vdd_v
tran 1p 0.3n 0 1p
meas tran mission_vdd avg i(vpin_vdd) from=0.1n to=0.3n
meas tran mission_inp avg i(vpin_inp) from=0.1n to=0.3n
meas tran mission_inn avg i(vpin_inn) from=0.1n to=0.3n
let const.leak_mission = mission_vdd + mission_inp + mission_inn
setplot const
destroy all
alter vinp dc = $&vcm
let vcm_mv = 1e3*vcm
let leak_idle_na = 1e9*leak_idle
let leak_mission_na = 1e9*leak_mission
let leak_mission_nw = 1e9*leak_mission*vdd_v
print vcm_mv leak_idle_na leak_mission_na leak_mission_nw

* decision time at 1 mV, stiff INN, 100 MHz CK
alter @vinp_step[pwl] = [ 0 -1m 8n -1m 8.1n 1m 18n 1m 18.1n -1m ]
alter rinn_tap = 1e12
alter rinn_src = 1
tran 1p 22.5n 0 1p
meas tran decision_rise trig v(ck) val=$vhalf rise=2 targ v(out) val=$vhalf rise=1
meas tran decision_fall trig v(ck) val=$vhalf rise=3 targ v(out) val=$vhalf fall=1
let const.decision_ps = 1e12*max(decision_rise, decision_fall)
setplot const
destroy all
if decision_ps > 0
  print decision_ps
else
  echo "Error: OUT changed before the edge under test"
end

* kickback on the tap, same stimulus
alter rinn_tap = 1
alter rinn_src = 1e12
tran 1p 22.5n 0 1p
let sa_low = (v(x1.set_n) + v(x1.reset_n) - abs(v(x1.set_n) - v(x1.reset_n)))/2
let inn_error = v(inn) - v(twin)
meas tran t_decide2 when sa_low=$vhalf fall=2
meas tran t_decide3 when sa_low=$vhalf fall=3
meas tran inn_pre2 find v(inn) at=10.9n
meas tran inn_pre3 find v(inn) at=20.9n
meas tran inn_decide2 find v(inn) when sa_low=$vhalf fall=2
meas tran inn_decide3 find v(inn) when sa_low=$vhalf fall=3
meas tran inn_mean2 avg v(inn) from=1.025n to=11.025n
meas tran inn_mean3 avg v(inn) from=11.025n to=21.025n
meas tran inn_high max inn_error from=1n to=22.5n
meas tran inn_low min inn_error from=1n to=22.5n
let const.step2 = inn_decide2 - inn_pre2
let const.step3 = inn_decide3 - inn_pre3
let const.error2 = inn_decide2 - inn_mean2
let const.error3 = inn_decide3 - inn_mean3
let const.kick_peak_mv = 1e3*max(abs(inn_high), abs(inn_low))
setplot const
destroy all

* The tap settles over microseconds, so the steady-state error is taken as INN
* at the decision less its mean over the cycle, plus the gate-leakage drop.
let kick_step_mv = 1e3*min(step2, step3)
let kick_error_mv = 1e3*(error2 + gate_drop)
if abs(error3) > abs(error2)
  let kick_error_mv = 1e3*(error3 + gate_drop)
end
print kick_step_mv kick_error_mv kick_peak_mv

* offset search over seeded DELVTRAND draws, stiff INN
* Some draws still fail at ff with 1 TOhm, so the shunt is raised to 10 GOhm.
* Its current is equal on both gates and moves the offset by under 1 uV.
option rshunt=1e10
alter rinn_tap = 1e12
alter rinn_src = 1
alter @vinp_step[pwl] = [ 0 0 1n 0 ]
alter @vck[pulse] = [ 0 $&vdd_v 0.2n 50p 50p 4.95n 10n ]
let seeds = 20
let failures = 0
let sum = 0
let sum2 = 0
let offset_worst_mv = 0
let error_worst_mv = 0
let seed = 1
repeat 20
  setseed $&seed
  foreach dev tail inp inn regen_set_n regen_reset_n regen_set_p regen_reset_p precharge_set precharge_reset precharge_drain_p precharge_drain_n set_inv_p set_inv_n reset_inv_p reset_inv_n nor_set_pa nor_set_pb nor_set_na nor_set_nb nor_reset_pa nor_reset_pb nor_reset_na nor_reset_nb out_p out_n
    let fins = @n.x1.n{$dev}[nfin] * @n.x1.n{$dev}[nf]
    let shift = 7.07e-3/sqrt(fins) * sgauss(0)
    alter @n.x1.n{$dev}[delvtrand] = $&shift
  end

  * bisection on INP - INN
  let low = -6e-3
  let high = 6e-3
  repeat 10
    let middle = (low + high)/2
    let trial = vcm + middle
    alter vinp dc = $&trial
    tran 1p 1n 0 1p
    let const.reached = 0
    if length(time) > 1
      let const.reached = time[length(time)-1]
    end
    let const.out_end = v(out)[length(v(out))-1]
    setplot const
    destroy all
    if reached < 0.999n
      echo "Error: offset trial of seed $&seed stopped early"
      let failures = failures + 1
    end
    if out_end > vhalf
      let high = middle
    else
      let low = middle
    end
  end
  if high > 5.99e-3 or low < -5.99e-3
    echo "Error: offset of seed $&seed lies outside the search range"
    let failures = failures + 1
  end
  let offset_mv = 1e3*(low + high)/2
  let error_mv = offset_mv + kick_error_mv
  echo "offset_mv_seed$&seed = $&offset_mv"
  let sum = sum + offset_mv
  let sum2 = sum2 + offset_mv^2
  if abs(offset_mv) > offset_worst_mv
    let offset_worst_mv = abs(offset_mv)
  end
  if abs(error_mv) > error_worst_mv
    let error_worst_mv = abs(error_mv)
  end
  let seed = seed + 1
end

* figures
let offset_mean_mv = sum/seeds
let offset_sigma_mv = sqrt(sum2/seeds - offset_mean_mv^2)
let comparator_error_pct = 100*error_worst_mv/2.1/40
if failures = 0
  print offset_worst_mv offset_mean_mv offset_sigma_mv error_worst_mv comparator_error_pct
end
.endc
.end
