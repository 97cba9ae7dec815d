* =============================================================================
* strobe_amp.sp    strobe receiver, terminated legs to rail-to-rail clock
* =============================================================================

.subckt strobe_amp INP INN EN OUT OUTB VDD VSS

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
Nmne1    enb      EN       VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ static, minimum
Nmpe1    enb      EN       VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ static, minimum

* Each input inverter has its own header and footer. A shared pair left a
* path from a1 to b1 through both input devices while EN was low.
Nmpha    hpa      enb      VDD      VDD  pmos_slvt  nfin=12 nf=1 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07 $ 1.5 input devices wide, small drop at the trip point
Nmnfa    hna      EN       VSS      VSS  nmos_slvt  nfin=12 nf=1 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07 $ 1.5 input devices wide, small drop at the trip point
Nmphb    hpb      enb      VDD      VDD  pmos_slvt  nfin=12 nf=1 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07 $ 1.5 input devices wide, small drop at the trip point
Nmnfb    hnb      EN       VSS      VSS  nmos_slvt  nfin=12 nf=1 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07 $ 1.5 input devices wide, small drop at the trip point

* With EN low the input stage floats, so a1 is pulled high and b1 low. OUT
* is then held low and OUTB high, the strobe's preamble state.
Nmpk1    a1       EN       VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ hold only, minimum
Nmnk1    b1       enb      VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ hold only, minimum

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------
* The legs sit at V_T of the fe_term unit, so inverters of the same type and
* ratio are biased at their trip point with no tail, and keep their full gain
* at 0.665 V where a tail-current pair at a 0.33 V common mode would not.
Nmna1    a1       INP      hna      VSS  nmos_slvt  nfin=8 nf=1 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ unit ratio, so its trip point is V_T
Nmpa1    a1       INP      hpa      VDD  pmos_slvt  nfin=8 nf=1 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ unit ratio, so its trip point is V_T
Nmnb1    b1       INN      hnb      VSS  nmos_slvt  nfin=8 nf=1 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ unit ratio, so its trip point is V_T
Nmpb1    b1       INN      hpb      VDD  pmos_slvt  nfin=8 nf=1 asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07 $ unit ratio, so its trip point is V_T
* cross-coupled pair, pulls a1 and b1 to cross together
Nmnc1    b1       a1       VSS      VSS  nmos_slvt  nfin=3 nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ weaker than the input inverter, no hysteresis
Nmpc1    b1       a1       VDD      VDD  pmos_slvt  nfin=3 nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ weaker than the input inverter, no hysteresis
Nmnd1    a1       b1       VSS      VSS  nmos_slvt  nfin=3 nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ weaker than the input inverter, no hysteresis
Nmpd1    a1       b1       VDD      VDD  pmos_slvt  nfin=3 nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ weaker than the input inverter, no hysteresis

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
Nmna2    OUT      a1       VSS      VSS  nmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the preamble gate
Nmpa2    OUT      a1       VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the preamble gate
Nmnb2    OUTB     b1       VSS      VSS  nmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the preamble gate
Nmpb2    OUTB     b1       VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the preamble gate

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
Cw_enb       enb      VSS      {cwire*cscale}
Cw_hpa       hpa      VSS      {cwire*cscale}
Cw_hna       hna      VSS      {cwire*cscale}
Cw_hpb       hpb      VSS      {cwire*cscale}
Cw_hnb       hnb      VSS      {cwire*cscale}
Cw_a1        a1       VSS      {cwire*cscale}
Cw_b1        b1       VSS      {cwire*cscale}

.ends strobe_amp
