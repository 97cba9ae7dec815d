* =============================================================================
* zq_replica.sp    calibration copy of fe_term with its fe_gain load
* =============================================================================

.subckt zq_replica PAD ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 EN VDD VSS

* -----------------------------------------------------------------------------
* Copies of fe_term and fe_gain
* -----------------------------------------------------------------------------
* The two definitions below are kept line for line equal to fe_term.sp and
* fe_gain.sp, because any difference moves every calibrated code.

.subckt term_copy IN OUT EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS

* -----------------------------------------------------------------------------
* Leg enables
* -----------------------------------------------------------------------------
Nebp     enb0   EN     VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nebn     enb0   EN     VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nenp     en0    enb0   VDD    VDD  pmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
Nenn     en0    enb0   VSS    VSS  nmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
cenb0    enb0   VSS {cwire*cscale}
cen0     en0    VSS {cwire*cscale}

* ZQ0
Npa1     enb1   EN     VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb1     enb1   ZQ0    VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna1     enb1   EN     ns1    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb1     ns1    ZQ0    VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp1    en1    enb1   VDD    VDD  pmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
Nenn1    en1    enb1   VSS    VSS  nmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
cenb1    enb1   VSS {cwire*cscale}
cen1     en1    VSS {cwire*cscale}
cns1     ns1    VSS {cwire*cscale}

* ZQ1
Npa2     enb2   EN     VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb2     enb2   ZQ1    VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna2     enb2   EN     ns2    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb2     ns2    ZQ1    VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp2    en2    enb2   VDD    VDD  pmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
Nenn2    en2    enb2   VSS    VSS  nmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
cenb2    enb2   VSS {cwire*cscale}
cen2     en2    VSS {cwire*cscale}
cns2     ns2    VSS {cwire*cscale}

* ZQ2
Npa3     enb3   EN     VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb3     enb3   ZQ2    VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna3     enb3   EN     ns3    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb3     ns3    ZQ2    VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp3    en3    enb3   VDD    VDD  pmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
Nenn3    en3    enb3   VSS    VSS  nmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
cenb3    enb3   VSS {cwire*cscale}
cen3     en3    VSS {cwire*cscale}
cns3     ns3    VSS {cwire*cscale}

* ZQ3
Npa4     enb4   EN     VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb4     enb4   ZQ3    VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna4     enb4   EN     ns4    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb4     ns4    ZQ3    VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp4    en4    enb4   VDD    VDD  pmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
Nenn4    en4    enb4   VSS    VSS  nmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
cenb4    enb4   VSS {cwire*cscale}
cen4     en4    VSS {cwire*cscale}
cns4     ns4    VSS {cwire*cscale}

* ZQ4
Npa5     enb5   EN     VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb5     enb5   ZQ4    VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna5     enb5   EN     ns5    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb5     ns5    ZQ4    VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp5    en5    enb5   VDD    VDD  pmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
Nenn5    en5    enb5   VSS    VSS  nmos_slvt nfin=4 nf=2   asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footer and TG gates
cenb5    enb5   VSS {cwire*cscale}
cen5     en5    VSS {cwire*cscale}
cns5     ns5    VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Feedback resistor, shared part
* -----------------------------------------------------------------------------
* Part of RF is left unswitched, so A1 moves less with the code that
* calibration picks at each corner.
rfix     IN     xf     {34.0*rscale}
cxf      xf     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 0, 110 units (base legs, on with EN)
* -----------------------------------------------------------------------------
Nh0      hd0    enb0   VDD    VDD  pmos_slvt nfin=4 nf=550 asej=1.6038e-12 adej=1.6038e-12 psej=1.4850e-04 pdej=1.4850e-04 $ header, 20 fins a unit, under 10 mV at peak
Np0      OUT    IN     hd0    VDD  pmos_slvt nfin=1 nf=110 asej=8.0190e-14 adej=8.0190e-14 psej=1.1880e-05 pdej=1.1880e-05 $ unit inverter, 1:1 fins, trip near 0.33 V
Nn0      OUT    IN     ft0    VSS  nmos_slvt nfin=1 nf=110 asej=8.0190e-14 adej=8.0190e-14 psej=1.1880e-05 pdej=1.1880e-05 $ unit inverter, 1:1 fins, trip near 0.33 V
Nf0      ft0    en0    VSS    VSS  nmos_slvt nfin=4 nf=440 asej=1.2830e-12 adej=1.2830e-12 psej=1.1880e-04 pdej=1.1880e-04 $ footer, 16 fins a unit, under 10 mV at peak
Ntn0     x0     en0    OUT    VSS  nmos_slvt nfin=1 nf=110 asej=8.0190e-14 adej=8.0190e-14 psej=1.1880e-05 pdej=1.1880e-05 $ RF switch, one fin a unit, tracks gm
Ntp0     x0     enb0   OUT    VDD  pmos_slvt nfin=1 nf=110 asej=8.0190e-14 adej=8.0190e-14 psej=1.1880e-05 pdej=1.1880e-05 $ RF switch, one fin a unit, tracks gm
rsw0     xf     x0     {34.55*rscale}
chd0     hd0    VSS {cwire*cscale}
cft0     ft0    VSS {cwire*cscale}
cx0      x0     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 1, 7 units (ZQ0 weight)
* -----------------------------------------------------------------------------
Nh1      hd1    enb1   VDD    VDD  pmos_slvt nfin=4 nf=35  asej=1.0206e-13 adej=1.0206e-13 psej=9.4500e-06 pdej=9.4500e-06 $ header, 20 fins a unit, under 10 mV at peak
Np1      OUT    IN     hd1    VDD  pmos_slvt nfin=1 nf=7   asej=5.1030e-15 adej=5.1030e-15 psej=7.5600e-07 pdej=7.5600e-07 $ unit inverter, 1:1 fins, trip near 0.33 V
Nn1      OUT    IN     ft1    VSS  nmos_slvt nfin=1 nf=7   asej=5.1030e-15 adej=5.1030e-15 psej=7.5600e-07 pdej=7.5600e-07 $ unit inverter, 1:1 fins, trip near 0.33 V
Nf1      ft1    en1    VSS    VSS  nmos_slvt nfin=4 nf=28  asej=8.1648e-14 adej=8.1648e-14 psej=7.5600e-06 pdej=7.5600e-06 $ footer, 16 fins a unit, under 10 mV at peak
Ntn1     x1     en1    OUT    VSS  nmos_slvt nfin=1 nf=7   asej=5.1030e-15 adej=5.1030e-15 psej=7.5600e-07 pdej=7.5600e-07 $ RF switch, one fin a unit, tracks gm
Ntp1     x1     enb1   OUT    VDD  pmos_slvt nfin=1 nf=7   asej=5.1030e-15 adej=5.1030e-15 psej=7.5600e-07 pdej=7.5600e-07 $ RF switch, one fin a unit, tracks gm
rsw1     xf     x1     {542.9*rscale}
chd1     hd1    VSS {cwire*cscale}
cft1     ft1    VSS {cwire*cscale}
cx1      x1     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 2, 14 units (ZQ1 weight)
* -----------------------------------------------------------------------------
Nh2      hd2    enb2   VDD    VDD  pmos_slvt nfin=4 nf=70  asej=2.0412e-13 adej=2.0412e-13 psej=1.8900e-05 pdej=1.8900e-05 $ header, 20 fins a unit, under 10 mV at peak
Np2      OUT    IN     hd2    VDD  pmos_slvt nfin=1 nf=14  asej=1.0206e-14 adej=1.0206e-14 psej=1.5120e-06 pdej=1.5120e-06 $ unit inverter, 1:1 fins, trip near 0.33 V
Nn2      OUT    IN     ft2    VSS  nmos_slvt nfin=1 nf=14  asej=1.0206e-14 adej=1.0206e-14 psej=1.5120e-06 pdej=1.5120e-06 $ unit inverter, 1:1 fins, trip near 0.33 V
Nf2      ft2    en2    VSS    VSS  nmos_slvt nfin=4 nf=56  asej=1.6330e-13 adej=1.6330e-13 psej=1.5120e-05 pdej=1.5120e-05 $ footer, 16 fins a unit, under 10 mV at peak
Ntn2     x2     en2    OUT    VSS  nmos_slvt nfin=1 nf=14  asej=1.0206e-14 adej=1.0206e-14 psej=1.5120e-06 pdej=1.5120e-06 $ RF switch, one fin a unit, tracks gm
Ntp2     x2     enb2   OUT    VDD  pmos_slvt nfin=1 nf=14  asej=1.0206e-14 adej=1.0206e-14 psej=1.5120e-06 pdej=1.5120e-06 $ RF switch, one fin a unit, tracks gm
rsw2     xf     x2     {271.4*rscale}
chd2     hd2    VSS {cwire*cscale}
cft2     ft2    VSS {cwire*cscale}
cx2      x2     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 3, 28 units (ZQ2 weight)
* -----------------------------------------------------------------------------
Nh3      hd3    enb3   VDD    VDD  pmos_slvt nfin=4 nf=140 asej=4.0824e-13 adej=4.0824e-13 psej=3.7800e-05 pdej=3.7800e-05 $ header, 20 fins a unit, under 10 mV at peak
Np3      OUT    IN     hd3    VDD  pmos_slvt nfin=1 nf=28  asej=2.0412e-14 adej=2.0412e-14 psej=3.0240e-06 pdej=3.0240e-06 $ unit inverter, 1:1 fins, trip near 0.33 V
Nn3      OUT    IN     ft3    VSS  nmos_slvt nfin=1 nf=28  asej=2.0412e-14 adej=2.0412e-14 psej=3.0240e-06 pdej=3.0240e-06 $ unit inverter, 1:1 fins, trip near 0.33 V
Nf3      ft3    en3    VSS    VSS  nmos_slvt nfin=4 nf=112 asej=3.2659e-13 adej=3.2659e-13 psej=3.0240e-05 pdej=3.0240e-05 $ footer, 16 fins a unit, under 10 mV at peak
Ntn3     x3     en3    OUT    VSS  nmos_slvt nfin=1 nf=28  asej=2.0412e-14 adej=2.0412e-14 psej=3.0240e-06 pdej=3.0240e-06 $ RF switch, one fin a unit, tracks gm
Ntp3     x3     enb3   OUT    VDD  pmos_slvt nfin=1 nf=28  asej=2.0412e-14 adej=2.0412e-14 psej=3.0240e-06 pdej=3.0240e-06 $ RF switch, one fin a unit, tracks gm
rsw3     xf     x3     {135.7*rscale}
chd3     hd3    VSS {cwire*cscale}
cft3     ft3    VSS {cwire*cscale}
cx3      x3     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 4, 56 units (ZQ3 weight)
* -----------------------------------------------------------------------------
Nh4      hd4    enb4   VDD    VDD  pmos_slvt nfin=4 nf=280 asej=8.1648e-13 adej=8.1648e-13 psej=7.5600e-05 pdej=7.5600e-05 $ header, 20 fins a unit, under 10 mV at peak
Np4      OUT    IN     hd4    VDD  pmos_slvt nfin=1 nf=56  asej=4.0824e-14 adej=4.0824e-14 psej=6.0480e-06 pdej=6.0480e-06 $ unit inverter, 1:1 fins, trip near 0.33 V
Nn4      OUT    IN     ft4    VSS  nmos_slvt nfin=1 nf=56  asej=4.0824e-14 adej=4.0824e-14 psej=6.0480e-06 pdej=6.0480e-06 $ unit inverter, 1:1 fins, trip near 0.33 V
Nf4      ft4    en4    VSS    VSS  nmos_slvt nfin=4 nf=224 asej=6.5318e-13 adej=6.5318e-13 psej=6.0480e-05 pdej=6.0480e-05 $ footer, 16 fins a unit, under 10 mV at peak
Ntn4     x4     en4    OUT    VSS  nmos_slvt nfin=1 nf=56  asej=4.0824e-14 adej=4.0824e-14 psej=6.0480e-06 pdej=6.0480e-06 $ RF switch, one fin a unit, tracks gm
Ntp4     x4     enb4   OUT    VDD  pmos_slvt nfin=1 nf=56  asej=4.0824e-14 adej=4.0824e-14 psej=6.0480e-06 pdej=6.0480e-06 $ RF switch, one fin a unit, tracks gm
rsw4     xf     x4     {67.86*rscale}
chd4     hd4    VSS {cwire*cscale}
cft4     ft4    VSS {cwire*cscale}
cx4      x4     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 5, 112 units (ZQ4 weight)
* -----------------------------------------------------------------------------
Nh5      hd5    enb5   VDD    VDD  pmos_slvt nfin=4 nf=560 asej=1.6330e-12 adej=1.6330e-12 psej=1.5120e-04 pdej=1.5120e-04 $ header, 20 fins a unit, under 10 mV at peak
Np5      OUT    IN     hd5    VDD  pmos_slvt nfin=1 nf=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ unit inverter, 1:1 fins, trip near 0.33 V
Nn5      OUT    IN     ft5    VSS  nmos_slvt nfin=1 nf=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ unit inverter, 1:1 fins, trip near 0.33 V
Nf5      ft5    en5    VSS    VSS  nmos_slvt nfin=4 nf=448 asej=1.3064e-12 adej=1.3064e-12 psej=1.2096e-04 pdej=1.2096e-04 $ footer, 16 fins a unit, under 10 mV at peak
Ntn5     x5     en5    OUT    VSS  nmos_slvt nfin=1 nf=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ RF switch, one fin a unit, tracks gm
Ntp5     x5     enb5   OUT    VDD  pmos_slvt nfin=1 nf=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ RF switch, one fin a unit, tracks gm
rsw5     xf     x5     {33.93*rscale}
chd5     hd5    VSS {cwire*cscale}
cft5     ft5    VSS {cwire*cscale}
cx5      x5     VSS {cwire*cscale}

.ends term_copy

.subckt gain_copy IN OUT EN VDD VSS

* enable
Nebp     enb    EN     VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nebn     enb    EN     VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nenp     en     enb    VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ drives the footer and TG gates
Nenn     en     enb    VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ drives the footer and TG gates
cenb     enb    VSS {cwire*cscale}
cen      en     VSS {cwire*cscale}

* stage, 40 units
Nh       hd     enb    VDD    VDD  pmos_slvt nfin=4 nf=200 asej=5.8320e-13 adej=5.8320e-13 psej=5.4000e-05 pdej=5.4000e-05 $ header, 20 fins a unit as in fe_term
Np       OUT    IN     hd     VDD  pmos_slvt nfin=1 nf=40  asej=2.9160e-14 adej=2.9160e-14 psej=4.3200e-06 pdej=4.3200e-06 $ 40 units, A2 near 3 within 0.5 mW
Nn       OUT    IN     ft     VSS  nmos_slvt nfin=1 nf=40  asej=2.9160e-14 adej=2.9160e-14 psej=4.3200e-06 pdej=4.3200e-06 $ 40 units, A2 near 3 within 0.5 mW
Ntn      x      en     OUT    VSS  nmos_slvt nfin=1 nf=8   asej=5.8320e-15 adej=5.8320e-15 psej=8.6400e-07 pdej=8.6400e-07 $ most of RF, so A2 tracks gm
Ntp      x      enb    OUT    VDD  pmos_slvt nfin=1 nf=8   asej=5.8320e-15 adej=5.8320e-15 psej=8.6400e-07 pdej=8.6400e-07 $ most of RF, so A2 tracks gm
rf       IN     x      {100*rscale}
Nf       ft     en     VSS    VSS  nmos_slvt nfin=4 nf=160 asej=4.6656e-13 adej=4.6656e-13 psej=4.3200e-05 pdej=4.3200e-05 $ footer, 16 fins a unit as in fe_term
chd      hd     VSS {cwire*cscale}
cft      ft     VSS {cwire*cscale}
cx       x      VSS {cwire*cscale}

.ends gain_copy

* -----------------------------------------------------------------------------
* Replica
* -----------------------------------------------------------------------------
xterm    PAD out EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS term_copy
xgain    out gout EN VDD VSS gain_copy
cout     out    VSS {cwire*cscale}
* stand-in for the two sampler inputs
cgout    gout   VSS {4f*cscale}
cgwire   gout   VSS {cwire*cscale}

.ends zq_replica
