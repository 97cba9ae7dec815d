* =============================================================================
* fe_gain.sp    Three-stage gain after the termination
* =============================================================================

.subckt fe_gain IN OUT EN VDD VSS

* Enable buffers, tapered at a fan-out of about 5 for EN rising, RVT as in
* fe_term. The footers have their own net, en_footer, because a net named en
* would be the EN port itself.
Ntbp     trunk_b   EN        VDD    VDD  pmos_rvt nfin=2 nf=3    asej=4.3740e-15 adej=4.3740e-15 psej=4.8600e-07 pdej=4.8600e-07 $ a quarter of the stage, idle entry
Ntbn     trunk_b   EN        VSS    VSS  nmos_rvt nfin=4 nf=5    asej=1.4580e-14 adej=1.4580e-14 psej=1.3500e-06 pdej=1.3500e-06 $ EN input, fan-out 5 to the trunk
Ntrp     trunk     trunk_b   VDD    VDD  pmos_rvt nfin=4 nf=24   asej=6.9984e-14 adej=6.9984e-14 psej=6.4800e-06 pdej=6.4800e-06 $ fan-out 5 to the enb driver and footer_b
Ntrn     trunk     trunk_b   VSS    VSS  nmos_rvt nfin=4 nf=8    asej=2.3328e-14 adej=2.3328e-14 psej=2.1600e-06 pdej=2.1600e-06 $ a quarter of the stage, idle entry
Nfbp     footer_b  trunk     VDD    VDD  pmos_rvt nfin=4 nf=6    asej=1.7496e-14 adej=1.7496e-14 psej=1.6200e-06 pdej=1.6200e-06 $ a quarter of the stage, idle entry
Nfbn     footer_b  trunk     VSS    VSS  nmos_rvt nfin=4 nf=17   asej=4.9572e-14 adej=4.9572e-14 psej=4.5900e-06 pdej=4.5900e-06 $ fan-out 5 to the en_footer driver
Nebp     enb       trunk     VDD    VDD  pmos_rvt nfin=4 nf=46   asej=1.3414e-13 adej=1.3414e-13 psej=1.2420e-05 pdej=1.2420e-05 $ half the stage, idle entry
Nebn     enb       trunk     VSS    VSS  nmos_rvt nfin=4 nf=93   asej=2.7119e-13 adej=2.7119e-13 psej=2.5110e-05 pdej=2.5110e-05 $ fan-out 5 to 164 fF of header gates
Nefp     en_footer footer_b  VDD    VDD  pmos_rvt nfin=4 nf=74   asej=2.1578e-13 adej=2.1578e-13 psej=1.9980e-05 pdej=1.9980e-05 $ fan-out 5 to 131 fF of footer gates
Nefn     en_footer footer_b  VSS    VSS  nmos_rvt nfin=4 nf=37   asej=1.0789e-13 adej=1.0789e-13 psej=9.9900e-06 pdej=9.9900e-06 $ half the stage, idle entry
ctrunk_b  trunk_b   VSS {cwire*cscale}
ctrunk    trunk     VSS {cwire*cscale}
cfooter_b footer_b  VSS {cwire*cscale}
cenb      enb       VSS {cwire*cscale}
cen_footer en_footer VSS {cwire*cscale}

* first stage
Nh1      hd1    enb    VDD    VDD  pmos_slvt nfin=4 nf=150  asej=4.3740e-13 adej=4.3740e-13 psej=4.0500e-05 pdej=4.0500e-05 $ header, 20 fins a unit as in fe_term
Np1      mid1   IN     hd1    VDD  pmos_slvt nfin=1 nf=30   asej=2.1870e-14 adej=2.1870e-14 psej=3.2400e-06 pdej=3.2400e-06 $ 30 units, light load on fe_term OUT
Nn1      mid1   IN     ft1    VSS  nmos_slvt nfin=1 nf=30   asej=2.1870e-14 adej=2.1870e-14 psej=3.2400e-06 pdej=3.2400e-06 $ 30 units, light load on fe_term OUT
Nf1      ft1    en_footer VSS    VSS  nmos_slvt nfin=4 nf=120  asej=3.4992e-13 adej=3.4992e-13 psej=3.2400e-05 pdej=3.2400e-05 $ footer, 16 fins a unit as in fe_term
rf1      IN     mid1   {2200*rscale}
chd1     hd1    VSS {cwire*cscale}
cft1     ft1    VSS {cwire*cscale}
cmid1    mid1   VSS {cwire*cscale}

* second stage
Nh2      hd2    enb    VDD    VDD  pmos_slvt nfin=4 nf=200  asej=5.8320e-13 adej=5.8320e-13 psej=5.4000e-05 pdej=5.4000e-05 $ header, 20 fins a unit as in fe_term
Np2      mid2   mid1   hd2    VDD  pmos_slvt nfin=1 nf=40   asej=2.9160e-14 adej=2.9160e-14 psej=4.3200e-06 pdej=4.3200e-06 $ 40 units, fan-out of 1.3 from the first stage
Nn2      mid2   mid1   ft2    VSS  nmos_slvt nfin=1 nf=40   asej=2.9160e-14 adej=2.9160e-14 psej=4.3200e-06 pdej=4.3200e-06 $ 40 units, fan-out of 1.3 from the first stage
Nf2      ft2    en_footer VSS    VSS  nmos_slvt nfin=4 nf=160  asej=4.6656e-13 adej=4.6656e-13 psej=4.3200e-05 pdej=4.3200e-05 $ footer, 16 fins a unit as in fe_term
rf2      mid1   mid2   {2200*rscale}
chd2     hd2    VSS {cwire*cscale}
cft2     ft2    VSS {cwire*cscale}
cmid2    mid2   VSS {cwire*cscale}

* third stage
Nh3      hd3    enb    VDD    VDD  pmos_slvt nfin=4 nf=300  asej=8.7480e-13 adej=8.7480e-13 psej=8.1000e-05 pdej=8.1000e-05 $ header, 20 fins a unit as in fe_term
Np3      OUT    mid2   hd3    VDD  pmos_slvt nfin=1 nf=60   asej=4.3740e-14 adej=4.3740e-14 psej=6.4800e-06 pdej=6.4800e-06 $ 60 units, drives both sampler inputs
Nn3      OUT    mid2   ft3    VSS  nmos_slvt nfin=1 nf=60   asej=4.3740e-14 adej=4.3740e-14 psej=6.4800e-06 pdej=6.4800e-06 $ 60 units, drives both sampler inputs
Nf3      ft3    en_footer VSS    VSS  nmos_slvt nfin=4 nf=240  asej=6.9984e-13 adej=6.9984e-13 psej=6.4800e-05 pdej=6.4800e-05 $ footer, 16 fins a unit as in fe_term
rf3      mid2   OUT    {2200*rscale}
chd3     hd3    VSS {cwire*cscale}
cft3     ft3    VSS {cwire*cscale}

* output hold with EN low
Nhold    OUT    enb    VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ holds OUT low, off in mission mode

.ends fe_gain
