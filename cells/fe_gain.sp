* =============================================================================
* fe_gain.sp    Three-stage gain after the termination
* =============================================================================

.subckt fe_gain IN OUT EN VDD VSS

* enable
Nebp     enb    EN     VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nebn     enb    EN     VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nenp     en     enb    VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ drives the footer gates
Nenn     en     enb    VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ drives the footer gates
cenb     enb    VSS {cwire*cscale}
cen      en     VSS {cwire*cscale}

* first stage
Nh1      hd1    enb    VDD    VDD  pmos_slvt nfin=4 nf=150  asej=4.3740e-13 adej=4.3740e-13 psej=4.0500e-05 pdej=4.0500e-05 $ header, 20 fins a unit as in fe_term
Np1      mid1   IN     hd1    VDD  pmos_slvt nfin=1 nf=30   asej=2.1870e-14 adej=2.1870e-14 psej=3.2400e-06 pdej=3.2400e-06 $ 30 units, light load on fe_term OUT
Nn1      mid1   IN     ft1    VSS  nmos_slvt nfin=1 nf=30   asej=2.1870e-14 adej=2.1870e-14 psej=3.2400e-06 pdej=3.2400e-06 $ 30 units, light load on fe_term OUT
Nf1      ft1    en     VSS    VSS  nmos_slvt nfin=4 nf=120  asej=3.4992e-13 adej=3.4992e-13 psej=3.2400e-05 pdej=3.2400e-05 $ footer, 16 fins a unit as in fe_term
rf1      IN     mid1   {2200*rscale}
chd1     hd1    VSS {cwire*cscale}
cft1     ft1    VSS {cwire*cscale}
cmid1    mid1   VSS {cwire*cscale}

* second stage
Nh2      hd2    enb    VDD    VDD  pmos_slvt nfin=4 nf=200  asej=5.8320e-13 adej=5.8320e-13 psej=5.4000e-05 pdej=5.4000e-05 $ header, 20 fins a unit as in fe_term
Np2      mid2   mid1   hd2    VDD  pmos_slvt nfin=1 nf=40   asej=2.9160e-14 adej=2.9160e-14 psej=4.3200e-06 pdej=4.3200e-06 $ 40 units, fan-out of 1.3 from the first stage
Nn2      mid2   mid1   ft2    VSS  nmos_slvt nfin=1 nf=40   asej=2.9160e-14 adej=2.9160e-14 psej=4.3200e-06 pdej=4.3200e-06 $ 40 units, fan-out of 1.3 from the first stage
Nf2      ft2    en     VSS    VSS  nmos_slvt nfin=4 nf=160  asej=4.6656e-13 adej=4.6656e-13 psej=4.3200e-05 pdej=4.3200e-05 $ footer, 16 fins a unit as in fe_term
rf2      mid1   mid2   {2200*rscale}
chd2     hd2    VSS {cwire*cscale}
cft2     ft2    VSS {cwire*cscale}
cmid2    mid2   VSS {cwire*cscale}

* third stage
Nh3      hd3    enb    VDD    VDD  pmos_slvt nfin=4 nf=300  asej=8.7480e-13 adej=8.7480e-13 psej=8.1000e-05 pdej=8.1000e-05 $ header, 20 fins a unit as in fe_term
Np3      OUT    mid2   hd3    VDD  pmos_slvt nfin=1 nf=60   asej=4.3740e-14 adej=4.3740e-14 psej=6.4800e-06 pdej=6.4800e-06 $ 60 units, drives both sampler inputs
Nn3      OUT    mid2   ft3    VSS  nmos_slvt nfin=1 nf=60   asej=4.3740e-14 adej=4.3740e-14 psej=6.4800e-06 pdej=6.4800e-06 $ 60 units, drives both sampler inputs
Nf3      ft3    en     VSS    VSS  nmos_slvt nfin=4 nf=240  asej=6.9984e-13 adej=6.9984e-13 psej=6.4800e-05 pdej=6.4800e-05 $ footer, 16 fins a unit as in fe_term
rf3      mid2   OUT    {2200*rscale}
chd3     hd3    VSS {cwire*cscale}
cft3     ft3    VSS {cwire*cscale}

* output hold with EN low
Nhold    OUT    enb    VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ holds OUT low, off in mission mode

.ends fe_gain
