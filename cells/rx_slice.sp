* =============================================================================
* rx_slice.sp    Receive lane top, one DQ pin and strobe path
* =============================================================================
* Leaves only, with a wire load on every net between them. The ZQ path stays
* in the top with ZQ_EN low so that its leakage counts in mission mode.
* The terminations take TERM, the logic's last good result, and only the
* replica takes ZQ, the code on trial, so a search never moves a live input.

.subckt rx_slice PAD_DQ PAD_DQS_T PAD_DQS_C ZQ_PAD
+ ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 TERM4 TERM3 TERM2 TERM1 TERM0 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ EN ZQ_EN ZQ_CK GATE_EN ZQ_OUT
+ QR3 QR2 QR1 QR0 QF3 QF2 QF1 QF0 RCK VDD VSS
+ ztap_high=149.5k ztap_low=150.5k

* ---------------------------------------------------------------------------
* DQ front end
* ---------------------------------------------------------------------------
xterm_dq   PAD_DQ dq_term EN TERM4 TERM3 TERM2 TERM1 TERM0 VDD VSS fe_term
xgain_dq   dq_term dq_samp EN VDD VSS fe_gain
xvref      vref EN VDD VSS vref_replica

* ---------------------------------------------------------------------------
* Strobe receiver and gate
* ---------------------------------------------------------------------------
xterm_dqst PAD_DQS_T dqs_t_term EN TERM4 TERM3 TERM2 TERM1 TERM0 VDD VSS fe_term
xterm_dqsc PAD_DQS_C dqs_c_term EN TERM4 TERM3 TERM2 TERM1 TERM0 VDD VSS fe_term
* Each leg has its own gain stage, because the termination's output swing is
* too small to set the strobe slope. Two inversions, so DQS_t drives INP.
xgain_dqst dqs_t_term dqs_t_gain EN VDD VSS fe_gain
xgain_dqsc dqs_c_term dqs_c_gain EN VDD VSS fe_gain
cw_dqs_t_gain dqs_t_gain VSS {cwire*cscale}
cw_dqs_c_gain dqs_c_gain VSS {cwire*cscale}
xstrobe    dqs_t_gain dqs_c_gain EN clk clkb VDD VSS strobe_amp
xgate      clk clkb GATE_EN gck gckb rst_div VDD VSS preamble_gate
xref_div   gck rst_div rck2 rck2b RCK rckb VDD VSS divider

* ---------------------------------------------------------------------------
* Per-pin delay and sampling
* ---------------------------------------------------------------------------
xdelay     gck CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ck ckb VDD VSS delay_line
xsamp_r    dq_samp vref ck ckb qr qrb VDD VSS sampler
xsamp_f    dq_samp vref ckb ck qf qfb VDD VSS sampler
xdiv_r     ck rst_div ckr2 ckr2b ckr4 ckr4b VDD VSS divider
xdiv_f     ckb rst_div ckf2 ckf2b ckf4 ckf4b VDD VSS divider
xdemux_r   qr ckr2 ckr2b ckr4 ckr4b QR3 QR2 QR1 QR0 VDD VSS demux
xdemux_f   qf ckf2 ckf2b ckf4 ckf4b QF3 QF2 QF1 QF0 VDD VSS demux

* ---------------------------------------------------------------------------
* ZQ path, off in mission mode
* ---------------------------------------------------------------------------
xzq_rep    ZQ_PAD ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 ZQ_EN VDD VSS zq_replica
xzq_cmp    ZQ_PAD zq_tap ZQ_CK ZQ_OUT VDD VSS zq_comparator
* tap between VREF and VDD, half a step above the span's middle at tt
rtap_high  VDD zq_tap {ztap_high*rscale}
rtap_low   zq_tap vref {ztap_low*rscale}
ctap       zq_tap VSS {10p*cscale}

* ---------------------------------------------------------------------------
* Wire loads between cells
* ---------------------------------------------------------------------------
cw_dq_term   dq_term    VSS {cwire*cscale}
cw_dq_samp   dq_samp    VSS {cwire*cscale}
cw_vref      vref       VSS {cwire*cscale}
cw_dqs_t     dqs_t_term VSS {cwire*cscale}
cw_dqs_c     dqs_c_term VSS {cwire*cscale}
cw_clk       clk        VSS {cwire*cscale}
cw_clkb      clkb       VSS {cwire*cscale}
cw_gck       gck        VSS {cwire*cscale}
cw_gckb      gckb       VSS {cwire*cscale}
cw_rst_div   rst_div    VSS {cwire*cscale}
cw_rck2      rck2       VSS {cwire*cscale}
cw_rck2b     rck2b      VSS {cwire*cscale}
cw_rckb      rckb       VSS {cwire*cscale}
cw_ck        ck         VSS {cwire*cscale}
cw_ckb       ckb        VSS {cwire*cscale}
cw_qr        qr         VSS {cwire*cscale}
cw_qrb       qrb        VSS {cwire*cscale}
cw_qf        qf         VSS {cwire*cscale}
cw_qfb       qfb        VSS {cwire*cscale}
cw_ckr2      ckr2       VSS {cwire*cscale}
cw_ckr2b     ckr2b      VSS {cwire*cscale}
cw_ckr4      ckr4       VSS {cwire*cscale}
cw_ckr4b     ckr4b      VSS {cwire*cscale}
cw_ckf2      ckf2       VSS {cwire*cscale}
cw_ckf2b     ckf2b      VSS {cwire*cscale}
cw_ckf4      ckf4       VSS {cwire*cscale}
cw_ckf4b     ckf4b      VSS {cwire*cscale}
cw_zq_tap    zq_tap     VSS {cwire*cscale}
.ends rx_slice
