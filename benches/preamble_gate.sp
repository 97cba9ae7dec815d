preamble_gate testbench: opening, closing and runt check
* =============================================================================
* preamble_gate.sp    preamble gate testbench at one corner
* =============================================================================
* params.inc sets t_open and t_close, the times at which the GATE_EN source
* starts to rise and to fall (s). t_open must be later than 0.3 ns. The strobe legs toggle from 1.0 ns to
* 4.0 ns, and CLK rises 25 to 35 ps after each 200 ps step of the legs.

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd      0    {vdd}
Vddgate  vddgate  0    {vdd}

* -----------------------------------------------------------------------------
* Strobe legs and receiver
* -----------------------------------------------------------------------------
Nmnt     vt       vt     0    0    nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmpt     vt       vt     vdd  vdd  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cvt      vt       0    10p

* preamble low until 1.0 ns, fifteen cycles, then postamble low
Vinp     inp_src  vt   pulse(-0.13 0.13 1.0n 25p 25p 75p 200p 15)
Vinn     inn_src  vt   pulse(0.13 -0.13 1.0n 25p 25p 75p 200p 15)
Rinp     inp_src  inp  40
Rinn     inn_src  inn  40

Xamp     inp inn vdd clk clkb vdd 0 strobe_amp

* -----------------------------------------------------------------------------
* Gate, enable driver and loads
* -----------------------------------------------------------------------------
Vgen     gen_src  0    pwl(0 {vdd} {t_open} {vdd} {t_open+20p} 0 {t_close} 0 {t_close+20p} {vdd})
Nmne1    gate_en  gen_src 0    0    nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmpe1    gate_en  gen_src vdd  vdd  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

Xgate    clk clkb gate_en gck gckb rst_div vddgate 0 preamble_gate
Xref     gck rst_div rck2 rck2b rck4 rck4b vdd 0 divider

* delay line input taken as a 4-fin inverter, reset as 16 more dividers
Nmnd     ck_in    gck    0    0    nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nmpd     ck_in    gck    vdd  vdd  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cckin    ck_in    0    {1f*cscale}
Cgckb    gckb     0    {1f*cscale}
Crst     rst_div  0    {10f*cscale}
Crck2    rck2     0    {2f*cscale}
Crck2b   rck2b    0    {2f*cscale}
Crck4    rck4     0    {2f*cscale}
Crck4b   rck4b    0    {2f*cscale}
Cwclk    clk      0    {cwire*cscale}
Cwclkb   clkb     0    {cwire*cscale}
Cwgck    gck      0    {cwire*cscale}
Cwgckb   gckb     0    {cwire*cscale}
Cwgen    gate_en  0    {cwire*cscale}
Cwinp    inp      0    {cwire*cscale}
Cwinn    inn      0    {cwire*cscale}

.tran 1p 5n 0 1p

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
run
meas tran vsup avg v(vdd)
let h = vsup/2
set h = "$&h"
let lo = 0.2*vsup
let hi = 0.8*vsup

* shut state before the enable
meas tran gck_shut_max max v(gck) from=0.1n to=0.3n
meas tran gckb_shut_min min v(gckb) from=0.1n to=0.3n
meas tran rst_shut_min min v(rst_div) from=0.1n to=0.3n

* opening
meas tran t_en_rise when v(gate_en)=$h rise=1
meas tran t_rst_release when v(rst_div)=$h fall=1
meas tran t_clk_1 when v(clk)=$h rise=1
meas tran t_gck_1 when v(gck)=$h rise=1
meas tran t_gck_1f when v(gck)=$h fall=1
meas tran t_rck_1 when v(rck4)=$h rise=1
meas tran t_clk_2 when v(clk)=$h rise=2

* closing
meas tran t_en_fall when v(gate_en)=$h fall=1
meas tran t_rst_set when v(rst_div)=$h rise=1
meas tran t_gck_last when v(gck)=$h fall=last
meas tran t_gck_lastr when v(gck)=$h rise=last
meas tran clk_at_rst find v(clk) at=t_rst_set
let t_after = t_gck_last + 20p
set from = "$&t_after"
meas tran gck_after_max max v(gck) from=$from to=4.9n

* runt check, every pulse that passes 20% must pass 80%
let above_lo = v(gck) gt lo
let above_hi = v(gck) gt hi
let n = length(above_lo)
let rises_lo = 0
let rises_hi = 0
let k = 1
while k < n
  if above_lo[k] > above_lo[k-1]
    let rises_lo = rises_lo + 1
  end
  if above_hi[k] > above_hi[k-1]
    let rises_hi = rises_hi + 1
  end
  let k = k + 1
end

meas tran i_gate avg i(vddgate) from=1.6n to=2.4n

* figures
let preamble_gate.shut_gck_max_mv = gck_shut_max*1e3
let preamble_gate.shut_gckb_min_mv = gckb_shut_min*1e3
let preamble_gate.shut_rst_min_mv = rst_shut_min*1e3
let preamble_gate.first_gck_delay_ps = (t_gck_1 - t_clk_1)*1e12
let preamble_gate.first_gck_width_ps = (t_gck_1f - t_gck_1)*1e12
let preamble_gate.last_gck_width_ps = (t_gck_last - t_gck_lastr)*1e12
let preamble_gate.rst_release_lead_ps = (t_clk_1 - t_rst_release)*1e12
let preamble_gate.rst_release_delay_ps = (t_rst_release - t_en_rise)*1e12
let preamble_gate.rst_set_delay_ps = (t_rst_set - t_en_fall)*1e12
let preamble_gate.rst_set_after_gck_ps = (t_rst_set - t_gck_last)*1e12
let preamble_gate.clk_at_rst_set_mv = clk_at_rst*1e3
let preamble_gate.gck_pulses = rises_hi
let preamble_gate.gck_after_close_max_mv = gck_after_max*1e3
let preamble_gate.runt_pulses = rises_lo - rises_hi
let preamble_gate.first_rck_ps = (t_rck_1 - t_gck_1)*1e12
let preamble_gate.power_uw = -i_gate*vsup*1e6
print preamble_gate.shut_gck_max_mv preamble_gate.shut_gckb_min_mv preamble_gate.shut_rst_min_mv
print preamble_gate.first_gck_delay_ps
print preamble_gate.first_gck_width_ps preamble_gate.last_gck_width_ps preamble_gate.rst_release_lead_ps
print preamble_gate.rst_release_delay_ps preamble_gate.rst_set_delay_ps preamble_gate.rst_set_after_gck_ps preamble_gate.clk_at_rst_set_mv preamble_gate.gck_pulses
print preamble_gate.gck_after_close_max_mv preamble_gate.runt_pulses preamble_gate.first_rck_ps preamble_gate.power_uw
.endc

.end
