* =============================================================================
* fe_gain.sp    fixed-feedback gain stage after the termination
* =============================================================================

.subckt fe_gain IN OUT EN VDD VSS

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

.ends fe_gain
