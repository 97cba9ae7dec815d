* =============================================================================
* tx_driver.sp    Far-end 40 Ohm push-pull driver, bench part
* =============================================================================

.subckt tx_driver D PAD VDD VSS params: trim=1

* input inverter
Nin_p    d_b    D      VDD  VDD  pmos_slvt  nfin=4 nf=3    asej=8.748e-15 adej=8.748e-15 psej=8.1e-07 pdej=8.1e-07  $ small load on the 50 Ohm bench source
Nin_n    d_b    D      VSS  VSS  nmos_slvt  nfin=4 nf=2    asej=5.832e-15 adej=5.832e-15 psej=5.4e-07 pdej=5.4e-07  $ P leg 1.5 times N for the weaker PMOS
Cw_d_b   d_b    VSS  {cwire*cscale}

* predriver
Npre1_p  pre1   d_b    VDD  VDD  pmos_slvt  nfin=4 nf=8    asej=2.333e-14 adej=2.333e-14 psej=2.16e-06 pdej=2.16e-06  $ fan-out of about five into the second stage
Npre1_n  pre1   d_b    VSS  VSS  nmos_slvt  nfin=4 nf=6    asej=1.75e-14 adej=1.75e-14 psej=1.62e-06 pdej=1.62e-06  $ 3:4 with the P leg, as in the stages below
Cw_pre1  pre1   VSS  {cwire*cscale}
Npre2_p  gate   pre1   VDD  VDD  pmos_slvt  nfin=4 nf=38   asej=1.108e-13 adej=1.108e-13 psej=1.026e-05 pdej=1.026e-05  $ fan-out of about 4.5 into 1200 final fins
Npre2_n  gate   pre1   VSS  VSS  nmos_slvt  nfin=4 nf=28   asej=8.165e-14 adej=8.165e-14 psej=7.56e-06 pdej=7.56e-06  $ fan-out of about 4.5 into 1200 final fins
Cw_gate  gate   VSS  {cwire*cscale}

* final stage
* The series resistor carries three quarters of the 40 Ohm so that the
* transistors add little spread. trim scales it in place of the memory's own
* impedance calibration and is 1 for the untrimmed part.
Nout_p   drain  gate   VDD  VDD  pmos_slvt  nfin=4 nf=170  asej=4.957e-13 adej=4.957e-13 psej=4.59e-05 pdej=4.59e-05  $ about 10 Ohm at the high level at tt
Nout_n   drain  gate   VSS  VSS  nmos_slvt  nfin=4 nf=130  asej=3.791e-13 adej=3.791e-13 psej=3.51e-05 pdej=3.51e-05  $ about 10 Ohm at the low level at tt
Cw_drain drain  VSS  {cwire*cscale}
Rout     drain  PAD  {30*trim*rscale}

.ends tx_driver
