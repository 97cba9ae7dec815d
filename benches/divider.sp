divider testbench: clock to output, reset hold and release, power
* =============================================================================
* divider.sp    divider testbench at one corner
* =============================================================================

.include corner.inc
.include cells.inc

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------
Vdd      vdd      0    {vdd}
Vdddut   vdddut   0    {vdd}
Vdddut2  vdddut2  0    {vdd}

* 5 GHz clock through a two-inverter driver, as from the delay line
Vck      cksrc    0    pulse(0 {vdd} 50p 15p 15p 85p 200p)
Nmns1    cka      cksrc  0    0    nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmps1    cka      cksrc  vdd  vdd  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmns2    ckb      cka    0    0    nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nmps2    ckb      cka    vdd  vdd  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nmns3    ck       ckb    0    0    nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nmps3    ck       ckb    vdd  vdd  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* reset falls at 1.28 ns, inside a low phase of ck and a high phase of ckb
Vrst     rstsrc   0    pwl(0 0 1.27n 0 1.29n {vdd})
Nmnr1    rst      rstsrc 0    0    nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmpr1    rst      rstsrc vdd  vdd  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* -----------------------------------------------------------------------------
* Dividers on both clock phases, demux loads
* -----------------------------------------------------------------------------
Xrise    ck  rst  ck2  ck2b  ck4  ck4b  vdddut  0    divider
Xfall    ckb rst  fk2  fk2b  fk4  fk4b  vdddut2 0    divider

Cck2     ck2      0    {2f*cscale}
Cck2b    ck2b     0    {2f*cscale}
Cck4     ck4      0    {2f*cscale}
Cck4b    ck4b     0    {2f*cscale}
Cfk2     fk2      0    {2f*cscale}
Cfk2b    fk2b     0    {2f*cscale}
Cfk4     fk4      0    {2f*cscale}
Cfk4b    fk4b     0    {2f*cscale}
Cwck     ck       0    {cwire*cscale}
Cwckb    ckb      0    {cwire*cscale}
Cwrst    rst      0    {cwire*cscale}

.tran 1p 5n 0 1p

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
run
meas tran vsup avg v(vdd)
let h = vsup/2
set h = "$&h"

* reset hold while the clock runs
meas tran ck2_hold_max max v(ck2) from=0.3n to=1.15n
meas tran ck4_hold_max max v(ck4) from=0.3n to=1.15n
meas tran ck2b_hold_min min v(ck2b) from=0.3n to=1.15n
meas tran fk2_hold_max max v(fk2) from=0.3n to=1.15n
meas tran fk4_hold_max max v(fk4) from=0.3n to=1.15n

* first edges after release
meas tran t_rst when v(rst)=$h fall=1
set from = "$&t_rst"
meas tran t_ck1 when v(ck)=$h rise=1 from=$from
meas tran t_ck2_1 when v(ck2)=$h rise=1 from=$from
meas tran t_ck4_1 when v(ck4)=$h rise=1 from=$from
meas tran t_fk1 when v(ckb)=$h rise=1 from=$from
meas tran t_fk2_1 when v(fk2)=$h rise=1 from=$from
meas tran t_fk4_1 when v(fk4)=$h rise=1 from=$from

* steady state, one CK4 period from 3 ns
meas tran t_q4r when v(ck4)=$h rise=1 from=3n
let t_from = t_q4r - 100p
set from = "$&t_from"
meas tran t_c0 when v(ck)=$h rise=1 from=$from
let t_from = t_c0 + 100p
set from = "$&t_from"
meas tran t_c1 when v(ck)=$h rise=1 from=$from
let t_from = t_c1 + 100p
set from = "$&t_from"
meas tran t_c2 when v(ck)=$h rise=1 from=$from
let t_from = t_c0 - 20p
set from = "$&t_from"
meas tran t_q2r when v(ck2)=$h rise=1 from=$from
meas tran t_q2f when v(ck2)=$h fall=1 from=$from
meas tran t_q2br when v(ck2b)=$h rise=1 from=$from
meas tran t_q2bf when v(ck2b)=$h fall=1 from=$from
meas tran t_q4f when v(ck4)=$h fall=1 from=$from
meas tran t_q4br when v(ck4b)=$h rise=1 from=$from
meas tran t_q4bf when v(ck4b)=$h fall=1 from=$from
meas tran t_q2r2 when v(ck2)=$h rise=2 from=$from
meas tran t_q4r2 when v(ck4)=$h rise=2 from=$from
meas tran i_avg avg i(vdddut) from=3n to=4.6n

* figures
let divider.release_to_ck_ps = (t_ck1 - t_rst)*1e12
let divider.first_ck2_ps = (t_ck2_1 - t_ck1)*1e12
let divider.first_ck4_ps = (t_ck4_1 - t_ck1)*1e12
let divider.first_fk2_ps = (t_fk2_1 - t_fk1)*1e12
let divider.first_fk4_ps = (t_fk4_1 - t_fk1)*1e12
let divider.ck2_rise_ps = (t_q2r - t_c0)*1e12
let divider.ck2b_fall_ps = (t_q2bf - t_c0)*1e12
let divider.ck2_fall_ps = (t_q2f - t_c1)*1e12
let divider.ck2b_rise_ps = (t_q2br - t_c1)*1e12
let divider.ck4_rise_ps = (t_q4r - t_c0)*1e12
let divider.ck4b_fall_ps = (t_q4bf - t_c0)*1e12
let divider.ck4_fall_ps = (t_q4f - t_c2)*1e12
let divider.ck4b_rise_ps = (t_q4br - t_c2)*1e12
let divider.ck2_period_ps = (t_q2r2 - t_q2r)*1e12
let divider.ck4_period_ps = (t_q4r2 - t_q4r)*1e12
let divider.clk_to_out_min_ps = min(min(min(divider.ck2_rise_ps, divider.ck2b_fall_ps), min(divider.ck2_fall_ps, divider.ck2b_rise_ps)), min(min(divider.ck4_rise_ps, divider.ck4b_fall_ps), min(divider.ck4_fall_ps, divider.ck4b_rise_ps)))
let divider.clk_to_out_max_ps = max(max(max(divider.ck2_rise_ps, divider.ck2b_fall_ps), max(divider.ck2_fall_ps, divider.ck2b_rise_ps)), max(max(divider.ck4_rise_ps, divider.ck4b_fall_ps), max(divider.ck4_fall_ps, divider.ck4b_rise_ps)))
let divider.reset_low_max_mv = max(max(ck2_hold_max, ck4_hold_max), max(fk2_hold_max, fk4_hold_max))*1e3
let divider.reset_high_min_mv = ck2b_hold_min*1e3
let divider.power_uw = -i_avg*vsup*1e6
print divider.release_to_ck_ps divider.first_ck2_ps divider.first_ck4_ps divider.first_fk2_ps divider.first_fk4_ps
print divider.ck2_rise_ps divider.ck2b_fall_ps divider.ck2_fall_ps divider.ck2b_rise_ps
print divider.ck4_rise_ps divider.ck4b_fall_ps divider.ck4_fall_ps divider.ck4b_rise_ps
print divider.clk_to_out_min_ps divider.clk_to_out_max_ps
print divider.ck2_period_ps divider.ck4_period_ps divider.reset_low_max_mv divider.reset_high_min_mv divider.power_uw
.endc

.end
