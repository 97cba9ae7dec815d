* =============================================================================
* zq_comparator.sp    StrongARM comparator with SR latch for ZQ
* =============================================================================

.subckt zq_comparator INP INN CK OUT VDD VSS

* -----------------------------------------------------------------------------
* Input filter
* -----------------------------------------------------------------------------
* The pair draws a few fC from its gates as the tail falls. The local RC takes
* that charge, so the offset does not depend on the impedance behind INP (about
* 20 Ohm) and INN (a high-ohmic tap).
RIN_P  INP     GATE_P  {2k*rscale}
RIN_N  INN     GATE_N  {2k*rscale}
CIN_P  GATE_P  VSS     {1p*cscale}
CIN_N  GATE_N  VSS     {1p*cscale}

* -----------------------------------------------------------------------------
* StrongARM
* -----------------------------------------------------------------------------
NTAIL           TAIL     CK       VSS      VSS  nmos_rvt  nfin=2 nf=1   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ RVT, 2 fins: low current for pair gain, low leakage with CK low
NINP            DRAIN_P  GATE_P   TAIL     VSS  nmos_lvt  nfin=5 nf=60  asej=2.187e-13 adej=2.187e-13 psej=1.944e-05 pdej=1.944e-05 $ 300 fins: pair sigma 0.58 mV
NINN            DRAIN_N  GATE_N   TAIL     VSS  nmos_lvt  nfin=5 nf=60  asej=2.187e-13 adej=2.187e-13 psej=1.944e-05 pdej=1.944e-05 $ matches NINP
NREGEN_SET_N    SET_N    RESET_N  DRAIN_P  VSS  nmos_rvt  nfin=4 nf=16  asej=4.666e-14 adej=4.666e-14 psej=4.32e-06  pdej=4.32e-06  $ RVT, 64 fins: mismatch reaches the input divided by about 5
NREGEN_RESET_N  RESET_N  SET_N    DRAIN_N  VSS  nmos_rvt  nfin=4 nf=16  asej=4.666e-14 adej=4.666e-14 psej=4.32e-06  pdej=4.32e-06  $ matches NREGEN_SET_N
NREGEN_SET_P    SET_N    RESET_N  VDD      VDD  pmos_rvt  nfin=4 nf=2   asej=5.832e-15 adej=5.832e-15 psej=5.4e-07   pdej=5.4e-07   $ 8 fins: engages last, mismatch divided by about 200
NREGEN_RESET_P  RESET_N  SET_N    VDD      VDD  pmos_rvt  nfin=4 nf=2   asej=5.832e-15 adej=5.832e-15 psej=5.4e-07   pdej=5.4e-07   $ matches NREGEN_SET_P

* precharge
NPRECHARGE_SET      SET_N    CK  VDD  VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ 2 fins: resets well inside half a 100 MHz period
NPRECHARGE_RESET    RESET_N  CK  VDD  VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ matches NPRECHARGE_SET
NPRECHARGE_DRAIN_P  DRAIN_P  CK  VDD  VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ clears the pair drains so that no decision leaves memory
NPRECHARGE_DRAIN_N  DRAIN_N  CK  VDD  VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ matches NPRECHARGE_DRAIN_P

* -----------------------------------------------------------------------------
* SR latch and output
* -----------------------------------------------------------------------------
* SET_N and RESET_N see only an inverter gate each. A gate inside the latch
* would load them according to the stored state and add about 0.8 mV offset.
NSET_INV_P    SET      SET_N    VDD          VDD  pmos_rvt  nfin=1 nf=1  asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ 1 fin against 2: trips below the common-mode dip before regeneration
NSET_INV_N    SET      SET_N    VSS          VSS  nmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ as NSET_INV_P
NRESET_INV_P  RESET    RESET_N  VDD          VDD  pmos_rvt  nfin=1 nf=1  asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ matches NSET_INV_P
NRESET_INV_N  RESET    RESET_N  VSS          VSS  nmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ matches NSET_INV_N

NNOR_SET_PA    STACK_SET    LATCH    VDD          VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ small RVT NOR: slow clock, low leakage
NNOR_SET_PB    LATCH_B      SET      STACK_SET    VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ as NNOR_SET_PA
NNOR_SET_NA    LATCH_B      SET      VSS          VSS  nmos_rvt  nfin=1 nf=1  asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ 1 fin against the stacked PMOS pair
NNOR_SET_NB    LATCH_B      LATCH    VSS          VSS  nmos_rvt  nfin=1 nf=1  asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ as NNOR_SET_NA
NNOR_RESET_PA  STACK_RESET  LATCH_B  VDD          VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ mirrors the set gate
NNOR_RESET_PB  LATCH        RESET    STACK_RESET  VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ mirrors the set gate
NNOR_RESET_NA  LATCH        RESET    VSS          VSS  nmos_rvt  nfin=1 nf=1  asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ mirrors the set gate
NNOR_RESET_NB  LATCH        LATCH_B  VSS          VSS  nmos_rvt  nfin=1 nf=1  asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ mirrors the set gate

NOUT_P  OUT  LATCH_B  VDD  VDD  pmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ drives one logic input
NOUT_N  OUT  LATCH_B  VSS  VSS  nmos_rvt  nfin=2 nf=1  asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ as NOUT_P

* wire load
CGATE_P       GATE_P       VSS  {cwire*cscale}
CGATE_N       GATE_N       VSS  {cwire*cscale}
CTAIL         TAIL         VSS  {cwire*cscale}
CDRAIN_P      DRAIN_P      VSS  {cwire*cscale}
CDRAIN_N      DRAIN_N      VSS  {cwire*cscale}
CSET_N        SET_N        VSS  {cwire*cscale}
CRESET_N      RESET_N      VSS  {cwire*cscale}
CSET          SET          VSS  {cwire*cscale}
CRESET        RESET        VSS  {cwire*cscale}
CLATCH        LATCH        VSS  {cwire*cscale}
CLATCH_B      LATCH_B      VSS  {cwire*cscale}
CSTACK_SET    STACK_SET    VSS  {cwire*cscale}
CSTACK_RESET  STACK_RESET  VSS  {cwire*cscale}
.ends zq_comparator
