* =============================================================================
* vref_replica.sp    trip-point reference for the samplers
* =============================================================================

.subckt vref_replica VREF EN VDD VSS

* Enable buffers, tapered at a fan-out of about 5 for EN rising, RVT as in
* fe_term. The footer has its own net, en_footer, because a net named en
* would be the EN port itself. The footer path has two stages and the
* header path three, because VREF idles high and falls on the footer.
Ntbp     trunk_b   EN        VDD    VDD  pmos_rvt nfin=2 nf=3    asej=4.3740e-15 adej=4.3740e-15 psej=4.8600e-07 pdej=4.8600e-07 $ a quarter of the stage, idle entry
Ntbn     trunk_b   EN        VSS    VSS  nmos_rvt nfin=4 nf=4    asej=1.1664e-14 adej=1.1664e-14 psej=1.0800e-06 pdej=1.0800e-06 $ EN input, fan-out 5 to the en_footer driver and trunk
Ntrp     trunk     trunk_b   VDD    VDD  pmos_rvt nfin=4 nf=4    asej=1.1664e-14 adej=1.1664e-14 psej=1.0800e-06 pdej=1.0800e-06 $ fan-out 5 to the enb driver
Ntrn     trunk     trunk_b   VSS    VSS  nmos_rvt nfin=2 nf=3    asej=4.3740e-15 adej=4.3740e-15 psej=4.8600e-07 pdej=4.8600e-07 $ a quarter of the stage, idle entry
Nebp     enb       trunk     VDD    VDD  pmos_rvt nfin=4 nf=8    asej=2.3328e-14 adej=2.3328e-14 psej=2.1600e-06 pdej=2.1600e-06 $ half the stage, idle entry
Nebn     enb       trunk     VSS    VSS  nmos_rvt nfin=4 nf=17   asej=4.9572e-14 adej=4.9572e-14 psej=4.5900e-06 pdej=4.5900e-06 $ fan-out 5 to 30 fF of header gate
Nefp     en_footer trunk_b   VDD    VDD  pmos_rvt nfin=4 nf=14   asej=4.0824e-14 adej=4.0824e-14 psej=3.7800e-06 pdej=3.7800e-06 $ fan-out 5 to 24 fF of footer gate
Nefn     en_footer trunk_b   VSS    VSS  nmos_rvt nfin=4 nf=7    asej=2.0412e-14 adej=2.0412e-14 psej=1.8900e-06 pdej=1.8900e-06 $ half the stage, idle entry
ctrunk_b  trunk_b   VSS {cwire*cscale}
ctrunk    trunk     VSS {cwire*cscale}
cenb      enb       VSS {cwire*cscale}
cen_footer en_footer VSS {cwire*cscale}

* unit inverter, 24 units, input tied to output
Nh       hd     enb    VDD    VDD  pmos_slvt nfin=4 nf=120 asej=3.4992e-13 adej=3.4992e-13 psej=3.2400e-05 pdej=3.2400e-05 $ header, 20 fins a unit as in fe_term
Np       VREF   VREF   hd     VDD  pmos_slvt nfin=1 nf=24  asej=1.7496e-14 adej=1.7496e-14 psej=2.5920e-06 pdej=2.5920e-06 $ 24 units, 0.25 kOhm source within 0.2 mW
Nn       VREF   VREF   ft     VSS  nmos_slvt nfin=1 nf=24  asej=1.7496e-14 adej=1.7496e-14 psej=2.5920e-06 pdej=2.5920e-06 $ 24 units, 0.25 kOhm source within 0.2 mW
Nf       ft     en_footer VSS    VSS  nmos_slvt nfin=4 nf=96  asej=2.7994e-13 adej=2.7994e-13 psej=2.5920e-05 pdej=2.5920e-05 $ footer, 16 fins a unit as in fe_term
chd      hd     VSS {cwire*cscale}
cft      ft     VSS {cwire*cscale}

* decoupling
cdec     VREF   VSS {1p*cscale}

.ends vref_replica
