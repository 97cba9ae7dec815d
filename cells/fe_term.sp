* =============================================================================
* fe_term.sp    Linear shunt-feedback termination with ZQ legs
* =============================================================================

.subckt fe_term IN OUT EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS

* -----------------------------------------------------------------------------
* Leg enables
* -----------------------------------------------------------------------------
* Tapered buffers at a fan-out of about 5 a stage, sized for EN rising. The
* other edge only enters idle, so each stage's second device is a third to
* half as wide. The wake devices are the ones that are off in idle, so the
* buffers are RVT, as the RF switches are, to keep the idle leakage low.

* trunk
Ntbp     trunk_b   EN        VDD    VDD  pmos_rvt nfin=2 nf=4    asej=5.8320e-15 adej=5.8320e-15 psej=6.4800e-07 pdej=6.4800e-07 $ a quarter of the stage, idle entry
Ntbn     trunk_b   EN        VSS    VSS  nmos_rvt nfin=4 nf=7    asej=2.0412e-14 adej=2.0412e-14 psej=1.8900e-06 pdej=1.8900e-06 $ EN input, fan-out 5 to the trunk
Ntrp     trunk     trunk_b   VDD    VDD  pmos_rvt nfin=4 nf=36   asej=1.0498e-13 adej=1.0498e-13 psej=9.7200e-06 pdej=9.7200e-06 $ fan-out 5 to base_b and five NAND2
Ntrn     trunk     trunk_b   VSS    VSS  nmos_rvt nfin=4 nf=12   asej=3.4992e-14 adej=3.4992e-14 psej=3.2400e-06 pdej=3.2400e-06 $ a quarter of the stage, idle entry
ctrunk_b  trunk_b   VSS {cwire*cscale}
ctrunk    trunk     VSS {cwire*cscale}

* base leg
Nbbp     base_b    trunk     VDD    VDD  pmos_rvt nfin=4 nf=23   asej=6.7068e-14 adej=6.7068e-14 psej=6.2100e-06 pdej=6.2100e-06 $ a quarter of the stage, idle entry
Nbbn     base_b    trunk     VSS    VSS  nmos_rvt nfin=4 nf=69   asej=2.0120e-13 adej=2.0120e-13 psej=1.8630e-05 pdej=1.8630e-05 $ fan-out 5 to the en0 driver and base
Nbap     base      base_b    VDD    VDD  pmos_rvt nfin=4 nf=66   asej=1.9246e-13 adej=1.9246e-13 psej=1.7820e-05 pdej=1.7820e-05 $ fan-out 5 to the enb0 driver
Nban     base      base_b    VSS    VSS  nmos_rvt nfin=4 nf=22   asej=6.4152e-14 adej=6.4152e-14 psej=5.9400e-06 pdej=5.9400e-06 $ a quarter of the stage, idle entry
Nebp     enb0      base      VDD    VDD  pmos_rvt nfin=4 nf=146  asej=4.2574e-13 adej=4.2574e-13 psej=3.9420e-05 pdej=3.9420e-05 $ half the stage, idle entry
Nebn     enb0      base      VSS    VSS  nmos_rvt nfin=4 nf=292  asej=8.5147e-13 adej=8.5147e-13 psej=7.8840e-05 pdej=7.8840e-05 $ fan-out 5 to 520 fF of header and switch gates
Nenp     en0       base_b    VDD    VDD  pmos_rvt nfin=4 nf=248  asej=7.2317e-13 adej=7.2317e-13 psej=6.6960e-05 pdej=6.6960e-05 $ fan-out 5 to 440 fF of footer and switch gates
Nenn     en0       base_b    VSS    VSS  nmos_rvt nfin=4 nf=124  asej=3.6158e-13 adej=3.6158e-13 psej=3.3480e-05 pdej=3.3480e-05 $ half the stage, idle entry
cbase_b   base_b    VSS {cwire*cscale}
cbase     base      VSS {cwire*cscale}
cenb0     enb0      VSS {cwire*cscale}
cen0      en0       VSS {cwire*cscale}

* Leg K is enabled by EN and ZQ bit K-1.

* ZQ0, 9 units
Npa1     nand1     trunk     VDD    VDD  pmos_rvt nfin=1 nf=3    asej=2.1870e-15 adej=2.1870e-15 psej=3.2400e-07 pdej=3.2400e-07 $ a sixth of the stage, idle entry
Npb1     nand1     ZQ0       VDD    VDD  pmos_rvt nfin=1 nf=3    asej=2.1870e-15 adej=2.1870e-15 psej=3.2400e-07 pdej=3.2400e-07 $ as its partner, holds an unused leg off
Nna1     nand1     trunk     ns1    VSS  nmos_rvt nfin=4 nf=4    asej=1.1664e-14 adej=1.1664e-14 psej=1.0800e-06 pdej=1.0800e-06 $ series pair at twice the width, fan-out 5
Nnb1     ns1       ZQ0       VSS    VSS  nmos_rvt nfin=4 nf=4    asej=1.1664e-14 adej=1.1664e-14 psej=1.0800e-06 pdej=1.0800e-06 $ series pair at twice the width, fan-out 5
Nlg1p    leg1      nand1     VDD    VDD  pmos_rvt nfin=2 nf=4    asej=5.8320e-15 adej=5.8320e-15 psej=6.4800e-07 pdej=6.4800e-07 $ fan-out 5 to the enb1 driver
Nlg1n    leg1      nand1     VSS    VSS  nmos_rvt nfin=1 nf=3    asej=2.1870e-15 adej=2.1870e-15 psej=3.2400e-07 pdej=3.2400e-07 $ a quarter of the stage, idle entry
Neb1p    enb1      leg1      VDD    VDD  pmos_rvt nfin=4 nf=4    asej=1.1664e-14 adej=1.1664e-14 psej=1.0800e-06 pdej=1.0800e-06 $ half the stage, holds an unused leg off
Neb1n    enb1      leg1      VSS    VSS  nmos_rvt nfin=4 nf=8    asej=2.3328e-14 adej=2.3328e-14 psej=2.1600e-06 pdej=2.1600e-06 $ fan-out 5 to the header and switch gates
Nen1p    en1       nand1     VDD    VDD  pmos_rvt nfin=4 nf=7    asej=2.0412e-14 adej=2.0412e-14 psej=1.8900e-06 pdej=1.8900e-06 $ fan-out 5 to the footer and switch gates
Nen1n    en1       nand1     VSS    VSS  nmos_rvt nfin=4 nf=4    asej=1.1664e-14 adej=1.1664e-14 psej=1.0800e-06 pdej=1.0800e-06 $ half the stage, holds an unused leg off
cnand1    nand1     VSS {cwire*cscale}
cns1      ns1       VSS {cwire*cscale}
cleg1     leg1      VSS {cwire*cscale}
cenb1     enb1      VSS {cwire*cscale}
cen1      en1       VSS {cwire*cscale}

* ZQ1, 18 units
Npa2     nand2     trunk     VDD    VDD  pmos_rvt nfin=2 nf=3    asej=4.3740e-15 adej=4.3740e-15 psej=4.8600e-07 pdej=4.8600e-07 $ a sixth of the stage, idle entry
Npb2     nand2     ZQ1       VDD    VDD  pmos_rvt nfin=2 nf=3    asej=4.3740e-15 adej=4.3740e-15 psej=4.8600e-07 pdej=4.8600e-07 $ as its partner, holds an unused leg off
Nna2     nand2     trunk     ns2    VSS  nmos_rvt nfin=4 nf=8    asej=2.3328e-14 adej=2.3328e-14 psej=2.1600e-06 pdej=2.1600e-06 $ series pair at twice the width, fan-out 5
Nnb2     ns2       ZQ1       VSS    VSS  nmos_rvt nfin=4 nf=8    asej=2.3328e-14 adej=2.3328e-14 psej=2.1600e-06 pdej=2.1600e-06 $ series pair at twice the width, fan-out 5
Nlg2p    leg2      nand2     VDD    VDD  pmos_rvt nfin=4 nf=4    asej=1.1664e-14 adej=1.1664e-14 psej=1.0800e-06 pdej=1.0800e-06 $ fan-out 5 to the enb2 driver
Nlg2n    leg2      nand2     VSS    VSS  nmos_rvt nfin=2 nf=3    asej=4.3740e-15 adej=4.3740e-15 psej=4.8600e-07 pdej=4.8600e-07 $ a quarter of the stage, idle entry
Neb2p    enb2      leg2      VDD    VDD  pmos_rvt nfin=4 nf=8    asej=2.3328e-14 adej=2.3328e-14 psej=2.1600e-06 pdej=2.1600e-06 $ half the stage, holds an unused leg off
Neb2n    enb2      leg2      VSS    VSS  nmos_rvt nfin=4 nf=17   asej=4.9572e-14 adej=4.9572e-14 psej=4.5900e-06 pdej=4.5900e-06 $ fan-out 5 to the header and switch gates
Nen2p    en2       nand2     VDD    VDD  pmos_rvt nfin=4 nf=15   asej=4.3740e-14 adej=4.3740e-14 psej=4.0500e-06 pdej=4.0500e-06 $ fan-out 5 to the footer and switch gates
Nen2n    en2       nand2     VSS    VSS  nmos_rvt nfin=4 nf=7    asej=2.0412e-14 adej=2.0412e-14 psej=1.8900e-06 pdej=1.8900e-06 $ half the stage, holds an unused leg off
cnand2    nand2     VSS {cwire*cscale}
cns2      ns2       VSS {cwire*cscale}
cleg2     leg2      VSS {cwire*cscale}
cenb2     enb2      VSS {cwire*cscale}
cen2      en2       VSS {cwire*cscale}

* ZQ2, 36 units
Npa3     nand3     trunk     VDD    VDD  pmos_rvt nfin=4 nf=3    asej=8.7480e-15 adej=8.7480e-15 psej=8.1000e-07 pdej=8.1000e-07 $ a sixth of the stage, idle entry
Npb3     nand3     ZQ2       VDD    VDD  pmos_rvt nfin=4 nf=3    asej=8.7480e-15 adej=8.7480e-15 psej=8.1000e-07 pdej=8.1000e-07 $ as its partner, holds an unused leg off
Nna3     nand3     trunk     ns3    VSS  nmos_rvt nfin=4 nf=16   asej=4.6656e-14 adej=4.6656e-14 psej=4.3200e-06 pdej=4.3200e-06 $ series pair at twice the width, fan-out 5
Nnb3     ns3       ZQ2       VSS    VSS  nmos_rvt nfin=4 nf=16   asej=4.6656e-14 adej=4.6656e-14 psej=4.3200e-06 pdej=4.3200e-06 $ series pair at twice the width, fan-out 5
Nlg3p    leg3      nand3     VDD    VDD  pmos_rvt nfin=4 nf=8    asej=2.3328e-14 adej=2.3328e-14 psej=2.1600e-06 pdej=2.1600e-06 $ fan-out 5 to the enb3 driver
Nlg3n    leg3      nand3     VSS    VSS  nmos_rvt nfin=2 nf=5    asej=7.2900e-15 adej=7.2900e-15 psej=8.1000e-07 pdej=8.1000e-07 $ a quarter of the stage, idle entry
Neb3p    enb3      leg3      VDD    VDD  pmos_rvt nfin=4 nf=17   asej=4.9572e-14 adej=4.9572e-14 psej=4.5900e-06 pdej=4.5900e-06 $ half the stage, holds an unused leg off
Neb3n    enb3      leg3      VSS    VSS  nmos_rvt nfin=4 nf=34   asej=9.9144e-14 adej=9.9144e-14 psej=9.1800e-06 pdej=9.1800e-06 $ fan-out 5 to the header and switch gates
Nen3p    en3       nand3     VDD    VDD  pmos_rvt nfin=4 nf=30   asej=8.7480e-14 adej=8.7480e-14 psej=8.1000e-06 pdej=8.1000e-06 $ fan-out 5 to the footer and switch gates
Nen3n    en3       nand3     VSS    VSS  nmos_rvt nfin=4 nf=15   asej=4.3740e-14 adej=4.3740e-14 psej=4.0500e-06 pdej=4.0500e-06 $ half the stage, holds an unused leg off
cnand3    nand3     VSS {cwire*cscale}
cns3      ns3       VSS {cwire*cscale}
cleg3     leg3      VSS {cwire*cscale}
cenb3     enb3      VSS {cwire*cscale}
cen3      en3       VSS {cwire*cscale}

* ZQ3, 72 units
Npa4     nand4     trunk     VDD    VDD  pmos_rvt nfin=4 nf=6    asej=1.7496e-14 adej=1.7496e-14 psej=1.6200e-06 pdej=1.6200e-06 $ a sixth of the stage, idle entry
Npb4     nand4     ZQ3       VDD    VDD  pmos_rvt nfin=4 nf=6    asej=1.7496e-14 adej=1.7496e-14 psej=1.6200e-06 pdej=1.6200e-06 $ as its partner, holds an unused leg off
Nna4     nand4     trunk     ns4    VSS  nmos_rvt nfin=4 nf=33   asej=9.6228e-14 adej=9.6228e-14 psej=8.9100e-06 pdej=8.9100e-06 $ series pair at twice the width, fan-out 5
Nnb4     ns4       ZQ3       VSS    VSS  nmos_rvt nfin=4 nf=33   asej=9.6228e-14 adej=9.6228e-14 psej=8.9100e-06 pdej=8.9100e-06 $ series pair at twice the width, fan-out 5
Nlg4p    leg4      nand4     VDD    VDD  pmos_rvt nfin=4 nf=16   asej=4.6656e-14 adej=4.6656e-14 psej=4.3200e-06 pdej=4.3200e-06 $ fan-out 5 to the enb4 driver
Nlg4n    leg4      nand4     VSS    VSS  nmos_rvt nfin=4 nf=5    asej=1.4580e-14 adej=1.4580e-14 psej=1.3500e-06 pdej=1.3500e-06 $ a quarter of the stage, idle entry
Neb4p    enb4      leg4      VDD    VDD  pmos_rvt nfin=4 nf=34   asej=9.9144e-14 adej=9.9144e-14 psej=9.1800e-06 pdej=9.1800e-06 $ half the stage, holds an unused leg off
Neb4n    enb4      leg4      VSS    VSS  nmos_rvt nfin=4 nf=69   asej=2.0120e-13 adej=2.0120e-13 psej=1.8630e-05 pdej=1.8630e-05 $ fan-out 5 to the header and switch gates
Nen4p    en4       nand4     VDD    VDD  pmos_rvt nfin=4 nf=59   asej=1.7204e-13 adej=1.7204e-13 psej=1.5930e-05 pdej=1.5930e-05 $ fan-out 5 to the footer and switch gates
Nen4n    en4       nand4     VSS    VSS  nmos_rvt nfin=4 nf=30   asej=8.7480e-14 adej=8.7480e-14 psej=8.1000e-06 pdej=8.1000e-06 $ half the stage, holds an unused leg off
cnand4    nand4     VSS {cwire*cscale}
cns4      ns4       VSS {cwire*cscale}
cleg4     leg4      VSS {cwire*cscale}
cenb4     enb4      VSS {cwire*cscale}
cen4      en4       VSS {cwire*cscale}

* ZQ4, 144 units
Npa5     nand5     trunk     VDD    VDD  pmos_rvt nfin=4 nf=11   asej=3.2076e-14 adej=3.2076e-14 psej=2.9700e-06 pdej=2.9700e-06 $ a sixth of the stage, idle entry
Npb5     nand5     ZQ4       VDD    VDD  pmos_rvt nfin=4 nf=11   asej=3.2076e-14 adej=3.2076e-14 psej=2.9700e-06 pdej=2.9700e-06 $ as its partner, holds an unused leg off
Nna5     nand5     trunk     ns5    VSS  nmos_rvt nfin=4 nf=65   asej=1.8954e-13 adej=1.8954e-13 psej=1.7550e-05 pdej=1.7550e-05 $ series pair at twice the width, fan-out 5
Nnb5     ns5       ZQ4       VSS    VSS  nmos_rvt nfin=4 nf=65   asej=1.8954e-13 adej=1.8954e-13 psej=1.7550e-05 pdej=1.7550e-05 $ series pair at twice the width, fan-out 5
Nlg5p    leg5      nand5     VDD    VDD  pmos_rvt nfin=4 nf=31   asej=9.0396e-14 adej=9.0396e-14 psej=8.3700e-06 pdej=8.3700e-06 $ fan-out 5 to the enb5 driver
Nlg5n    leg5      nand5     VSS    VSS  nmos_rvt nfin=4 nf=10   asej=2.9160e-14 adej=2.9160e-14 psej=2.7000e-06 pdej=2.7000e-06 $ a quarter of the stage, idle entry
Neb5p    enb5      leg5      VDD    VDD  pmos_rvt nfin=4 nf=69   asej=2.0120e-13 adej=2.0120e-13 psej=1.8630e-05 pdej=1.8630e-05 $ half the stage, holds an unused leg off
Neb5n    enb5      leg5      VSS    VSS  nmos_rvt nfin=4 nf=138  asej=4.0241e-13 adej=4.0241e-13 psej=3.7260e-05 pdej=3.7260e-05 $ fan-out 5 to the header and switch gates
Nen5p    en5       nand5     VDD    VDD  pmos_rvt nfin=4 nf=118  asej=3.4409e-13 adej=3.4409e-13 psej=3.1860e-05 pdej=3.1860e-05 $ fan-out 5 to the footer and switch gates
Nen5n    en5       nand5     VSS    VSS  nmos_rvt nfin=4 nf=59   asej=1.7204e-13 adej=1.7204e-13 psej=1.5930e-05 pdej=1.5930e-05 $ half the stage, holds an unused leg off
cnand5    nand5     VSS {cwire*cscale}
cns5      ns5       VSS {cwire*cscale}
cleg5     leg5      VSS {cwire*cscale}
cenb5     enb5      VSS {cwire*cscale}
cen5      en5       VSS {cwire*cscale}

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
* Leg 0, 312 units (base, on with EN)
* -----------------------------------------------------------------------------
Nh0      hd0    enb0   VDD    VDD  pmos_slvt nfin=4 nf=1560 asej=4.5490e-12 adej=4.5490e-12 psej=4.2120e-04 pdej=4.2120e-04 $ header, 20 fins a unit, under 10 mV at peak
Np0      OUT    g0     hd0    VDD  pmos_slvt nfin=1 nf=312  asej=2.2745e-13 adej=2.2745e-13 psej=3.3696e-05 pdej=3.3696e-05 $ unit inverter, gate on the RF tap
Nn0      OUT    g0     ft0    VSS  nmos_slvt nfin=1 nf=312  asej=2.2745e-13 adej=2.2745e-13 psej=3.3696e-05 pdej=3.3696e-05 $ unit inverter, gate on the RF tap
Nf0      ft0    en0    VSS    VSS  nmos_slvt nfin=4 nf=1248 asej=3.6392e-12 adej=3.6392e-12 psej=3.3696e-04 pdej=3.3696e-04 $ footer, 16 fins a unit, under 10 mV at peak
Ntn0     x0     en0    OUT    VSS  nmos_rvt nfin=1 nf=2496 asej=1.8196e-12 adej=1.8196e-12 psej=2.6957e-04 pdej=2.6957e-04 $ RF switch, RVT to keep the ZQ path leakage low
Ntp0     x0     enb0   OUT    VDD  pmos_rvt nfin=1 nf=2496 asej=1.8196e-12 adej=1.8196e-12 psej=2.6957e-04 pdej=2.6957e-04 $ RF switch, RVT to keep the ZQ path leakage low
rtap0    IN     g0     {33.654*rscale}
rfb0     g0     x0     {33.654*rscale}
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

.ends fe_term
