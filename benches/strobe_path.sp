strobe path: pad to sampling clock insertion against the data path
* =============================================================================
* strobe_path.sp    strobe insertion and data delay from the pads
* =============================================================================
* params.inc sets code (delay line code, 0 to 127) and zq_code (fe_term code,
* 0 to 31).

.include corner.inc
.include cells.inc
.include params.inc

* -----------------------------------------------------------------------------
* Supplies and codes
* -----------------------------------------------------------------------------
Vdd      vdd      0    {vdd}
Ven      en       0    {vdd}

Vzq4     zq4      0    {vdd*(floor(zq_code/16) - 2*floor(zq_code/32))}
Vzq3     zq3      0    {vdd*(floor(zq_code/8)  - 2*floor(zq_code/16))}
Vzq2     zq2      0    {vdd*(floor(zq_code/4)  - 2*floor(zq_code/8))}
Vzq1     zq1      0    {vdd*(floor(zq_code/2)  - 2*floor(zq_code/4))}
Vzq0     zq0      0    {vdd*(zq_code           - 2*floor(zq_code/2))}

Vcode6   code6    0    {vdd*(floor(code/64))}
Vcode5   code5    0    {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode4   code4    0    {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3   code3    0    {vdd*(floor(code/8)  - 2*floor(code/16))}
Vcode2   code2    0    {vdd*(floor(code/4)  - 2*floor(code/8))}
Vcode1   code1    0    {vdd*(floor(code/2)  - 2*floor(code/4))}
Vcode0   code0    0    {vdd*(code           - 2*floor(code/2))}

* -----------------------------------------------------------------------------
* Far end, 40 Ohm sources with 15 ps edges into 200 fF pads
* -----------------------------------------------------------------------------
* DQS_t is low until 1.0 ns and DQ carries 1010 from then on, edge-aligned
Vdqst    dqst_src 0    pulse(0 {vdd} 1.0n 15p 15p 85p 200p)
Vdqsc    dqsc_src 0    pulse({vdd} 0 1.0n 15p 15p 85p 200p)
Vdq      dq_src   0    pulse(0 {vdd} 1.0n 15p 15p 85p 200p)
Rdqst    dqst_src pad_dqst 40
Rdqsc    dqsc_src pad_dqsc 40
Rdq      dq_src   pad_dq   40
Cdqst    pad_dqst 0    {200f*cscale}
Cdqsc    pad_dqsc 0    {200f*cscale}
Cdq      pad_dq   0    {200f*cscale}

* -----------------------------------------------------------------------------
* Receive path as in the lane top
* -----------------------------------------------------------------------------
Xterm_dq   pad_dq   dq_term   en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term
Xgain_dq   dq_term  dq_samp   en vdd 0 fe_gain
Xvref      vref     en vdd 0 vref_replica
Xterm_dqst pad_dqst dqs_t_term en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term
Xterm_dqsc pad_dqsc dqs_c_term en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term
Xgain_dqst dqs_t_term dqs_t_gain en vdd 0 fe_gain
Xgain_dqsc dqs_c_term dqs_c_gain en vdd 0 fe_gain
Xstrobe    dqs_t_gain dqs_c_gain en clk clkb vdd 0 strobe_amp
Xgate      clk clkb gate_en gck gckb rst_div vdd 0 preamble_gate
Xref_div   gck rst_div rck2 rck2b rck4 rck4b vdd 0 divider
Xdelay     gck code6 code5 code4 code3 code2 code1 code0 ck ckb vdd 0 delay_line
Xsamp_r    dq_samp vref ck ckb qr qrb vdd 0 sampler
Xsamp_f    dq_samp vref ckb ck qf qfb vdd 0 sampler
Xdiv_r     ck rst_div ckr2 ckr2b ckr4 ckr4b vdd 0 divider
Xdiv_f     ckb rst_div ckf2 ckf2b ckf4 ckf4b vdd 0 divider

* GATE_EN rises at 0.5 ns, inside the preamble
Vgen     gen_src  0    pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Nmne1    gate_en  gen_src 0    0    nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmpe1    gate_en  gen_src vdd  vdd  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* demux clock loads and wire loads between cells
Cckr2    ckr2     0    {2f*cscale}
Cckr2b   ckr2b    0    {2f*cscale}
Cckr4    ckr4     0    {2f*cscale}
Cckr4b   ckr4b    0    {2f*cscale}
Cckf2    ckf2     0    {2f*cscale}
Cckf2b   ckf2b    0    {2f*cscale}
Cckf4    ckf4     0    {2f*cscale}
Cckf4b   ckf4b    0    {2f*cscale}
Crck4    rck4     0    {2f*cscale}
Cw1      dq_term  0    {cwire*cscale}
Cw2      dq_samp  0    {cwire*cscale}
Cw3      vref     0    {cwire*cscale}
Cw4      dqs_t_term 0  {cwire*cscale}
Cw5      dqs_c_term 0  {cwire*cscale}
Cw6      clk      0    {cwire*cscale}
Cw7      clkb     0    {cwire*cscale}
Cw8      gck      0    {cwire*cscale}
Cw9      gckb     0    {cwire*cscale}
Cw10     rst_div  0    {cwire*cscale}
Cw11     ck       0    {cwire*cscale}
Cw12     ckb      0    {cwire*cscale}
Cw13     qr       0    {cwire*cscale}
Cw14     qf       0    {cwire*cscale}
Cw15     gate_en  0    {cwire*cscale}
Cw16     dqs_t_gain 0  {cwire*cscale}
Cw17     dqs_c_gain 0  {cwire*cscale}

.tran 1p 3n 0 1p

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
run
meas tran vsup avg v(vdd)
let h = vsup/2
set h = "$&h"

* The gate passes the first strobe edge, so the sixth rising edge of CK
* belongs to the sixth rising DQS_t crossing at any delay code.
meas tran t_pad when v(pad_dqst)=v(pad_dqsc) rise=6
meas tran t_clk when v(clk)=$h rise=6
meas tran t_gck when v(gck)=$h rise=6
meas tran t_ck when v(ck)=$h rise=6
meas tran t_ckf when v(ck)=$h fall=6
meas tran t_ck2 when v(ck)=$h rise=7
let t_before = t_pad - 50p
set before = "$&t_before"
meas tran t_dq_pad when v(pad_dq)=v(vref) rise=1 from=$before
set from = "$&t_dq_pad"
meas tran t_dq_samp when v(dq_samp)=v(vref) cross=1 from=$from

* figures
let strobe_path.pad_to_clk_ps = (t_clk - t_pad)*1e12
let strobe_path.pad_to_gck_ps = (t_gck - t_pad)*1e12
let strobe_path.pad_to_ck_ps = (t_ck - t_pad)*1e12
let strobe_path.data_delay_ps = (t_dq_samp - t_dq_pad)*1e12
let strobe_path.insertion_less_data_ps = strobe_path.pad_to_ck_ps - strobe_path.data_delay_ps
let strobe_path.ck_duty_error_ps = (t_ckf - t_ck)*1e12 - (t_ck2 - t_ck)*1e12/2
print strobe_path.pad_to_clk_ps strobe_path.pad_to_gck_ps strobe_path.pad_to_ck_ps
print strobe_path.data_delay_ps strobe_path.insertion_less_data_ps strobe_path.ck_duty_error_ps
.endc

.end
