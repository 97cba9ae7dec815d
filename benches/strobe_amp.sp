strobe_amp testbench: delay, duty-cycle error and power
* =============================================================================
* strobe_amp.sp    strobe receiver testbench at one corner
* =============================================================================
* params.inc sets vcm_offset (input common mode less the replica trip point,
* V) and swing (amplitude of each leg about its common mode, V).

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd      vdd      0    {vdd}
Vddamp   vddamp   0    {vdd}
Vddgate  vddgate  0    {vdd}

* -----------------------------------------------------------------------------
* Terminated strobe legs
* -----------------------------------------------------------------------------
* The legs sit at the trip point of a self-biased SLVT inverter of the fe_term
* unit ratio, so the common mode follows V_T across corners as fe_term does.
Nmnt     vt       vt     0    0    nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nmpt     vt       vt     vdd  vdd  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Cvt      vt       0    10p
Vcm      vcm      vt   {vcm_offset}

* preamble low until 0.6 ns, then 5 GHz with 25 ps edges through 40 Ohm
Vinp     inp_src  vcm  pulse({-swing} {swing} 0.6n 25p 25p 75p 200p)
Vinn     inn_src  vcm  pulse({swing} {-swing} 0.6n 25p 25p 75p 200p)
Rinp     inp_src  inp  40
Rinn     inn_src  inn  40
Cwinp    inp      0    {cwire*cscale}
Cwinn    inn      0    {cwire*cscale}

* -----------------------------------------------------------------------------
* Receiver loaded by the gate, the reference divider and the delay line input
* -----------------------------------------------------------------------------
Xamp     inp inn vdd clk clkb vddamp 0 strobe_amp
Xgate    clk clkb gate_en gck gckb rst_div vddgate 0 preamble_gate
Xref     gck rst_div rck2 rck2b rck4 rck4b vdd 0 divider

Vgen     gen_src  0    pwl(0 0 0.3n 0 0.32n {vdd})
Nmne1    gen_b    gen_src 0    0    nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmpe1    gen_b    gen_src vdd  vdd  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmne2    gate_en  gen_b  0    0    nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmpe2    gate_en  gen_b  vdd  vdd  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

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

.tran 1p 3n 0 1p

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
run
meas tran vsup avg v(vdd)
let h = vsup/2
set h = "$&h"

* steady state from 2 ns
meas tran t_in_r when v(inp)=v(inn) rise=1 from=2n
set from = "$&t_in_r"
meas tran t_in_f when v(inp)=v(inn) fall=1 from=$from
meas tran t_out_r when v(clk)=$h rise=1 from=$from
meas tran t_outb_f when v(clkb)=$h fall=1 from=$from
meas tran t_out_f when v(clk)=$h fall=1 from=$from
meas tran t_outb_r when v(clkb)=$h rise=1 from=$from
meas tran t_out_r2 when v(clk)=$h rise=2 from=$from
meas tran t_gck_r when v(gck)=$h rise=1 from=$from
meas tran t_gck_f when v(gck)=$h fall=1 from=$from
meas tran t_gck_r2 when v(gck)=$h rise=2 from=$from

* first edge after the preamble
meas tran t_in_1 when v(inp)=v(inn) rise=1 from=0.5n
meas tran t_out_1 when v(clk)=$h rise=1 from=0.5n

meas tran i_amp avg i(vddamp) from=2n to=2.8n
meas tran clk_max max v(clk) from=2n to=2.8n
meas tran clk_min min v(clk) from=2n to=2.8n
meas tran i_gate avg i(vddgate) from=2n to=2.8n
meas tran i_amp_idle avg i(vddamp) from=0.1n to=0.25n

* figures
let strobe_amp.delay_rise_ps = (t_out_r - t_in_r)*1e12
let strobe_amp.delay_fall_ps = (t_out_f - t_in_f)*1e12
let strobe_amp.duty_error_ps = (t_out_f - t_out_r)*1e12 - (t_out_r2 - t_out_r)*1e12/2
let strobe_amp.outb_skew_ps = (t_outb_f - t_out_r)*1e12
let strobe_amp.first_edge_shift_ps = (t_out_1 - t_in_1)*1e12 - strobe_amp.delay_rise_ps
let strobe_amp.swing_pct = (clk_max - clk_min)/vsup*100
let strobe_amp.power_uw = -i_amp*vsup*1e6
let strobe_amp.idle_power_uw = -i_amp_idle*vsup*1e6
let preamble_gate.gck_delay_ps = (t_gck_r - t_out_r)*1e12
let preamble_gate.gck_delay_fall_ps = (t_gck_f - t_out_f)*1e12
let preamble_gate.gck_duty_error_ps = (t_gck_f - t_gck_r)*1e12 - (t_gck_r2 - t_gck_r)*1e12/2
let preamble_gate.power_uw = -i_gate*vsup*1e6
print strobe_amp.delay_rise_ps strobe_amp.delay_fall_ps strobe_amp.duty_error_ps strobe_amp.outb_skew_ps
print strobe_amp.swing_pct strobe_amp.first_edge_shift_ps strobe_amp.power_uw strobe_amp.idle_power_uw
print preamble_gate.gck_delay_fall_ps preamble_gate.gck_delay_ps preamble_gate.gck_duty_error_ps preamble_gate.power_uw
.endc

.end
