* =============================================================================
* vref_replica.sp    trip-point reference for the samplers
* =============================================================================

.subckt vref_replica VREF EN VDD VSS

* enable
Nebp     enb    EN     VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nebn     enb    EN     VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ enable inverter, gate load only
Nenp     en     enb    VDD    VDD  pmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ drives the footer gate
Nenn     en     enb    VSS    VSS  nmos_slvt nfin=2 nf=1   asej=1.4580e-15 adej=1.4580e-15 psej=1.6200e-07 pdej=1.6200e-07 $ drives the footer gate
cenb     enb    VSS {cwire*cscale}
cen      en     VSS {cwire*cscale}

* unit inverter, 24 units, input tied to output
Nh       hd     enb    VDD    VDD  pmos_slvt nfin=4 nf=120 asej=3.4992e-13 adej=3.4992e-13 psej=3.2400e-05 pdej=3.2400e-05 $ header, 20 fins a unit as in fe_term
Np       VREF   VREF   hd     VDD  pmos_slvt nfin=1 nf=24  asej=1.7496e-14 adej=1.7496e-14 psej=2.5920e-06 pdej=2.5920e-06 $ 24 units, 0.25 kOhm source within 0.2 mW
Nn       VREF   VREF   ft     VSS  nmos_slvt nfin=1 nf=24  asej=1.7496e-14 adej=1.7496e-14 psej=2.5920e-06 pdej=2.5920e-06 $ 24 units, 0.25 kOhm source within 0.2 mW
Nf       ft     en     VSS    VSS  nmos_slvt nfin=4 nf=96  asej=2.7994e-13 adej=2.7994e-13 psej=2.5920e-05 pdej=2.5920e-05 $ footer, 16 fins a unit as in fe_term
chd      hd     VSS {cwire*cscale}
cft      ft     VSS {cwire*cscale}

* decoupling
cdec     VREF   VSS {1p*cscale}

.ends vref_replica
