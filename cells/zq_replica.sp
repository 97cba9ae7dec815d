* =============================================================================
* zq_replica.sp calibration copy of fe_term with its fe_gain load
* =============================================================================

.subckt zq_replica PAD ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 EN VDD VSS

* -----------------------------------------------------------------------------
* Copies of fe_term and fe_gain
* -----------------------------------------------------------------------------
* The two definitions below are kept line for line equal to fe_term.sp and
* fe_gain.sp, because any difference moves every calibrated code. The whole
* of fe_gain is copied, since its later stages load the first one.

.subckt term_copy IN OUT EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS

* -----------------------------------------------------------------------------
* Leg enables
* -----------------------------------------------------------------------------
Nebp     enb0   EN     VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nebn     enb0   EN     VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nenp     en0    enb0   VDD    VDD  pmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the base footers and switch gates
Nenn     en0    enb0   VSS    VSS  nmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the base footers and switch gates
cenb0    enb0   VSS {cwire*cscale}
cen0     en0    VSS {cwire*cscale}

* ZQ0
Npa1     enb1   EN     VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb1     enb1   ZQ0    VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna1     enb1   EN     ns1    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb1     ns1    ZQ0    VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp1    en1    enb1   VDD    VDD  pmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
Nenn1    en1    enb1   VSS    VSS  nmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
cenb1    enb1   VSS {cwire*cscale}
cen1     en1    VSS {cwire*cscale}
cns1     ns1    VSS {cwire*cscale}

* ZQ1
Npa2     enb2   EN     VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb2     enb2   ZQ1    VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna2     enb2   EN     ns2    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb2     ns2    ZQ1    VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp2    en2    enb2   VDD    VDD  pmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
Nenn2    en2    enb2   VSS    VSS  nmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
cenb2    enb2   VSS {cwire*cscale}
cen2     en2    VSS {cwire*cscale}
cns2     ns2    VSS {cwire*cscale}

* ZQ2
Npa3     enb3   EN     VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb3     enb3   ZQ2    VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna3     enb3   EN     ns3    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb3     ns3    ZQ2    VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp3    en3    enb3   VDD    VDD  pmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
Nenn3    en3    enb3   VSS    VSS  nmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
cenb3    enb3   VSS {cwire*cscale}
cen3     en3    VSS {cwire*cscale}
cns3     ns3    VSS {cwire*cscale}

* ZQ3
Npa4     enb4   EN     VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb4     enb4   ZQ3    VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna4     enb4   EN     ns4    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb4     ns4    ZQ3    VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp4    en4    enb4   VDD    VDD  pmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
Nenn4    en4    enb4   VSS    VSS  nmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
cenb4    enb4   VSS {cwire*cscale}
cen4     en4    VSS {cwire*cscale}
cns4     ns4    VSS {cwire*cscale}

* ZQ4
Npa5     enb5   EN     VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Npb5     enb5   ZQ4    VDD    VDD  pmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-up
Nna5     enb5   EN     ns5    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nnb5     ns5    ZQ4    VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ NAND2 pull-down, series pair
Nenp5    en5    enb5   VDD    VDD  pmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
Nenn5    en5    enb5   VSS    VSS  nmos_slvt nfin=4 nf=2    asej=5.8320e-15 adej=5.8320e-15 psej=5.4000e-07 pdej=5.4000e-07 $ drives the leg footers and switch gates
cenb5    enb5   VSS {cwire*cscale}
cen5     en5    VSS {cwire*cscale}
cns5     ns5    VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Output hold with EN low
* -----------------------------------------------------------------------------
* Every leg is open with EN low, so OUT is pulled to VSS and the next stage
* sees a defined low instead of a floating node near its trip point.
Nhold    OUT    enb0   VSS    VSS  nmos_slvt nfin=2 nf=1    asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ holds OUT low, off in mission mode

* -----------------------------------------------------------------------------
* Legs
* -----------------------------------------------------------------------------
* Each leg is an inverter slice whose gate sits at the middle of its RF slice.
* The devices then carry the line current with about 0.4 of the pad swing
* and stay linear at the data levels, while RF sets most of Rin.

* -----------------------------------------------------------------------------
* Leg 0, 305 units (base, on with EN)
* -----------------------------------------------------------------------------
Nh0      hd0    enb0   VDD    VDD  pmos_slvt nfin=4 nf=1525 asej=4.4469e-12 adej=4.4469e-12 psej=4.1175e-04 pdej=4.1175e-04 $ header, 20 fins a unit, under 10 mV at peak
Np0      OUT    g0     hd0    VDD  pmos_slvt nfin=1 nf=305  asej=2.2234e-13 adej=2.2234e-13 psej=3.2940e-05 pdej=3.2940e-05 $ unit inverter, gate on the RF tap
Nn0      OUT    g0     ft0    VSS  nmos_slvt nfin=1 nf=305  asej=2.2234e-13 adej=2.2234e-13 psej=3.2940e-05 pdej=3.2940e-05 $ unit inverter, gate on the RF tap
Nf0      ft0    en0    VSS    VSS  nmos_slvt nfin=4 nf=1220 asej=3.5575e-12 adej=3.5575e-12 psej=3.2940e-04 pdej=3.2940e-04 $ footer, 16 fins a unit, under 10 mV at peak
Ntn0     x0     en0    OUT    VSS  nmos_rvt nfin=1 nf=2440 asej=1.7788e-12 adej=1.7788e-12 psej=2.6352e-04 pdej=2.6352e-04 $ RF switch, RVT to keep the ZQ path leakage low
Ntp0     x0     enb0   OUT    VDD  pmos_rvt nfin=1 nf=2440 asej=1.7788e-12 adej=1.7788e-12 psej=2.6352e-04 pdej=2.6352e-04 $ RF switch, RVT to keep the ZQ path leakage low
rtap0    IN     g0     {34.426*rscale}
rfb0     g0     x0     {34.426*rscale}
cg0      g0     VSS {cwire*cscale}
chd0     hd0    VSS {cwire*cscale}
cft0     ft0    VSS {cwire*cscale}
cx0      x0     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 1, 9 units (ZQ0 weight)
* -----------------------------------------------------------------------------
Nh1      hd1    enb1   VDD    VDD  pmos_slvt nfin=4 nf=45   asej=1.3122e-13 adej=1.3122e-13 psej=1.2150e-05 pdej=1.2150e-05 $ header, 20 fins a unit, under 10 mV at peak
Np1      OUT    g1     hd1    VDD  pmos_slvt nfin=1 nf=9    asej=6.5610e-15 adej=6.5610e-15 psej=9.7200e-07 pdej=9.7200e-07 $ unit inverter, gate on the RF tap
Nn1      OUT    g1     ft1    VSS  nmos_slvt nfin=1 nf=9    asej=6.5610e-15 adej=6.5610e-15 psej=9.7200e-07 pdej=9.7200e-07 $ unit inverter, gate on the RF tap
Nf1      ft1    en1    VSS    VSS  nmos_slvt nfin=4 nf=36   asej=1.0498e-13 adej=1.0498e-13 psej=9.7200e-06 pdej=9.7200e-06 $ footer, 16 fins a unit, under 10 mV at peak
Ntn1     x1     en1    OUT    VSS  nmos_rvt nfin=1 nf=72   asej=5.2488e-14 adej=5.2488e-14 psej=7.7760e-06 pdej=7.7760e-06 $ RF switch, RVT to keep the ZQ path leakage low
Ntp1     x1     enb1   OUT    VDD  pmos_rvt nfin=1 nf=72   asej=5.2488e-14 adej=5.2488e-14 psej=7.7760e-06 pdej=7.7760e-06 $ RF switch, RVT to keep the ZQ path leakage low
rtap1    IN     g1     {1166.7*rscale}
rfb1     g1     x1     {1166.7*rscale}
cg1      g1     VSS {cwire*cscale}
chd1     hd1    VSS {cwire*cscale}
cft1     ft1    VSS {cwire*cscale}
cx1      x1     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 2, 18 units (ZQ1 weight)
* -----------------------------------------------------------------------------
Nh2      hd2    enb2   VDD    VDD  pmos_slvt nfin=4 nf=90   asej=2.6244e-13 adej=2.6244e-13 psej=2.4300e-05 pdej=2.4300e-05 $ header, 20 fins a unit, under 10 mV at peak
Np2      OUT    g2     hd2    VDD  pmos_slvt nfin=1 nf=18   asej=1.3122e-14 adej=1.3122e-14 psej=1.9440e-06 pdej=1.9440e-06 $ unit inverter, gate on the RF tap
Nn2      OUT    g2     ft2    VSS  nmos_slvt nfin=1 nf=18   asej=1.3122e-14 adej=1.3122e-14 psej=1.9440e-06 pdej=1.9440e-06 $ unit inverter, gate on the RF tap
Nf2      ft2    en2    VSS    VSS  nmos_slvt nfin=4 nf=72   asej=2.0995e-13 adej=2.0995e-13 psej=1.9440e-05 pdej=1.9440e-05 $ footer, 16 fins a unit, under 10 mV at peak
Ntn2     x2     en2    OUT    VSS  nmos_rvt nfin=1 nf=144  asej=1.0498e-13 adej=1.0498e-13 psej=1.5552e-05 pdej=1.5552e-05 $ RF switch, RVT to keep the ZQ path leakage low
Ntp2     x2     enb2   OUT    VDD  pmos_rvt nfin=1 nf=144  asej=1.0498e-13 adej=1.0498e-13 psej=1.5552e-05 pdej=1.5552e-05 $ RF switch, RVT to keep the ZQ path leakage low
rtap2    IN     g2     {583.33*rscale}
rfb2     g2     x2     {583.33*rscale}
cg2      g2     VSS {cwire*cscale}
chd2     hd2    VSS {cwire*cscale}
cft2     ft2    VSS {cwire*cscale}
cx2      x2     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 3, 36 units (ZQ2 weight)
* -----------------------------------------------------------------------------
Nh3      hd3    enb3   VDD    VDD  pmos_slvt nfin=4 nf=180  asej=5.2488e-13 adej=5.2488e-13 psej=4.8600e-05 pdej=4.8600e-05 $ header, 20 fins a unit, under 10 mV at peak
Np3      OUT    g3     hd3    VDD  pmos_slvt nfin=1 nf=36   asej=2.6244e-14 adej=2.6244e-14 psej=3.8880e-06 pdej=3.8880e-06 $ unit inverter, gate on the RF tap
Nn3      OUT    g3     ft3    VSS  nmos_slvt nfin=1 nf=36   asej=2.6244e-14 adej=2.6244e-14 psej=3.8880e-06 pdej=3.8880e-06 $ unit inverter, gate on the RF tap
Nf3      ft3    en3    VSS    VSS  nmos_slvt nfin=4 nf=144  asej=4.1990e-13 adej=4.1990e-13 psej=3.8880e-05 pdej=3.8880e-05 $ footer, 16 fins a unit, under 10 mV at peak
Ntn3     x3     en3    OUT    VSS  nmos_rvt nfin=1 nf=288  asej=2.0995e-13 adej=2.0995e-13 psej=3.1104e-05 pdej=3.1104e-05 $ RF switch, RVT to keep the ZQ path leakage low
Ntp3     x3     enb3   OUT    VDD  pmos_rvt nfin=1 nf=288  asej=2.0995e-13 adej=2.0995e-13 psej=3.1104e-05 pdej=3.1104e-05 $ RF switch, RVT to keep the ZQ path leakage low
rtap3    IN     g3     {291.67*rscale}
rfb3     g3     x3     {291.67*rscale}
cg3      g3     VSS {cwire*cscale}
chd3     hd3    VSS {cwire*cscale}
cft3     ft3    VSS {cwire*cscale}
cx3      x3     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 4, 72 units (ZQ3 weight)
* -----------------------------------------------------------------------------
Nh4      hd4    enb4   VDD    VDD  pmos_slvt nfin=4 nf=360  asej=1.0498e-12 adej=1.0498e-12 psej=9.7200e-05 pdej=9.7200e-05 $ header, 20 fins a unit, under 10 mV at peak
Np4      OUT    g4     hd4    VDD  pmos_slvt nfin=1 nf=72   asej=5.2488e-14 adej=5.2488e-14 psej=7.7760e-06 pdej=7.7760e-06 $ unit inverter, gate on the RF tap
Nn4      OUT    g4     ft4    VSS  nmos_slvt nfin=1 nf=72   asej=5.2488e-14 adej=5.2488e-14 psej=7.7760e-06 pdej=7.7760e-06 $ unit inverter, gate on the RF tap
Nf4      ft4    en4    VSS    VSS  nmos_slvt nfin=4 nf=288  asej=8.3981e-13 adej=8.3981e-13 psej=7.7760e-05 pdej=7.7760e-05 $ footer, 16 fins a unit, under 10 mV at peak
Ntn4     x4     en4    OUT    VSS  nmos_rvt nfin=1 nf=576  asej=4.1990e-13 adej=4.1990e-13 psej=6.2208e-05 pdej=6.2208e-05 $ RF switch, RVT to keep the ZQ path leakage low
Ntp4     x4     enb4   OUT    VDD  pmos_rvt nfin=1 nf=576  asej=4.1990e-13 adej=4.1990e-13 psej=6.2208e-05 pdej=6.2208e-05 $ RF switch, RVT to keep the ZQ path leakage low
rtap4    IN     g4     {145.83*rscale}
rfb4     g4     x4     {145.83*rscale}
cg4      g4     VSS {cwire*cscale}
chd4     hd4    VSS {cwire*cscale}
cft4     ft4    VSS {cwire*cscale}
cx4      x4     VSS {cwire*cscale}

* -----------------------------------------------------------------------------
* Leg 5, 144 units (ZQ4 weight)
* -----------------------------------------------------------------------------
Nh5      hd5    enb5   VDD    VDD  pmos_slvt nfin=4 nf=720  asej=2.0995e-12 adej=2.0995e-12 psej=1.9440e-04 pdej=1.9440e-04 $ header, 20 fins a unit, under 10 mV at peak
Np5      OUT    g5     hd5    VDD  pmos_slvt nfin=1 nf=144  asej=1.0498e-13 adej=1.0498e-13 psej=1.5552e-05 pdej=1.5552e-05 $ unit inverter, gate on the RF tap
Nn5      OUT    g5     ft5    VSS  nmos_slvt nfin=1 nf=144  asej=1.0498e-13 adej=1.0498e-13 psej=1.5552e-05 pdej=1.5552e-05 $ unit inverter, gate on the RF tap
Nf5      ft5    en5    VSS    VSS  nmos_slvt nfin=4 nf=576  asej=1.6796e-12 adej=1.6796e-12 psej=1.5552e-04 pdej=1.5552e-04 $ footer, 16 fins a unit, under 10 mV at peak
Ntn5     x5     en5    OUT    VSS  nmos_rvt nfin=1 nf=1152 asej=8.3981e-13 adej=8.3981e-13 psej=1.2442e-04 pdej=1.2442e-04 $ RF switch, RVT to keep the ZQ path leakage low
Ntp5     x5     enb5   OUT    VDD  pmos_rvt nfin=1 nf=1152 asej=8.3981e-13 adej=8.3981e-13 psej=1.2442e-04 pdej=1.2442e-04 $ RF switch, RVT to keep the ZQ path leakage low
rtap5    IN     g5     {72.917*rscale}
rfb5     g5     x5     {72.917*rscale}
cg5      g5     VSS {cwire*cscale}
chd5     hd5    VSS {cwire*cscale}
cft5     ft5    VSS {cwire*cscale}
cx5      x5     VSS {cwire*cscale}

.ends term_copy

.subckt gain_copy IN OUT EN VDD VSS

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

.ends gain_copy

* -----------------------------------------------------------------------------
* Replica
* -----------------------------------------------------------------------------
xterm    PAD    out    EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS term_copy
xgain    out    gout   EN VDD VSS gain_copy
cout     out    VSS {cwire*cscale}
* stand-in for the two sampler inputs
csamp    gout   VSS {4f*cscale}
cgout    gout   VSS {cwire*cscale}

.ends zq_replica
