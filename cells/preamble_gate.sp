* =============================================================================
* preamble_gate.sp    strobe gate retimed on the preamble low
* =============================================================================

.subckt preamble_gate CLK CLKB GATE_EN GCK GCKB RST_DIV VDD VSS

* -----------------------------------------------------------------------------
* Close synchroniser, open while CLK is high
* -----------------------------------------------------------------------------
* The held node is dynamic and bleeds to GATE_EN through a 200 kOhm resistor,
* so it keeps a dropped enable for the rest of a low phase, settles to
* GATE_EN at power-up, and lets the gate shut when the strobe has stopped.
Nmns1    held     CLK      GATE_EN  VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ pass gate, minimum, drives only the held node
Nmps1    held     CLKB     GATE_EN  VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ pass gate, minimum, drives only the held node
Rbleed   GATE_EN  held     {200k*rscale}
Chold    held     VSS      {2f*cscale}
Nmpo1    or_stack GATE_EN  VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR stack, twice the pull-down
Nmqo1    open_n   held     or_stack VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR stack, twice the pull-down
Nmno1    open_n   GATE_EN  VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NOR pull-down, minimum
Nmoo1    open_n   held     VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ NOR pull-down, minimum

* -----------------------------------------------------------------------------
* Enable latch, open while CLK is low
* -----------------------------------------------------------------------------
Nmnl1    latch    CLKB     open_n   VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ pass gate, minimum
Nmpl1    latch    CLK      open_n   VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ pass gate, minimum
Nmnl2    en       latch    VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the NAND, the keeper and the reset driver
Nmpl2    en       latch    VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the NAND, the keeper and the reset driver
Nmpl3    keep1    en       VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper, minimum
Nmql3    latch    CLKB     keep1    VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper, minimum
Nmnl3    latch    CLK      keep2    VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper, minimum
Nmol3    keep2    en       VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ keeper, minimum
Nmnl4    enb      en       VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the NOR
Nmpl4    enb      en       VDD      VDD  pmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the NOR

* -----------------------------------------------------------------------------
* Gated clocks
* -----------------------------------------------------------------------------
* true clock
Nmpg1    gate_n   CLK      VDD      VDD  pmos_slvt  nfin=3 nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ NAND pull-up, matched to the NOR
Nmqg1    gate_n   en       VDD      VDD  pmos_slvt  nfin=3 nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07 $ NAND pull-up, matched to the NOR
Nmng1    gate_n   CLK      stack1   VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NAND stack, twice the pull-up
Nmog1    stack1   en       VSS      VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ NAND stack, twice the pull-up
Nmng2    GCK      gate_n   VSS      VSS  nmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the delay lines and the reference divider
Nmpg2    GCK      gate_n   VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ drives the delay lines and the reference divider

* complement clock
Nmph1    gate_p   CLKB     stack2   VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ NOR stack, twice the pull-down
Nmqh1    stack2   enb      VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ NOR stack, twice the pull-down
Nmnh1    gate_p   CLKB     VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR pull-down, matched to the NAND
Nmoh1    gate_p   enb      VSS      VSS  nmos_slvt  nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07 $ NOR pull-down, matched to the NAND
Nmnh2    GCKB     gate_p   VSS      VSS  nmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ same as GCK, so the two cross together
Nmph2    GCKB     gate_p   VDD      VDD  pmos_slvt  nfin=6 nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07 $ same as GCK, so the two cross together
* cross-coupled pair, pulls gate_n and gate_p to cross together
Nmnx1    gate_p   gate_n   VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ weak, aligns the two paths
Nmpx1    gate_p   gate_n   VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ weak, aligns the two paths
Nmnx2    gate_n   gate_p   VSS      VSS  nmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ weak, aligns the two paths
Nmpx2    gate_n   gate_p   VDD      VDD  pmos_slvt  nfin=1 nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ weak, aligns the two paths

* -----------------------------------------------------------------------------
* Divider reset
* -----------------------------------------------------------------------------
Nmnr1    RST_DIV  en       VSS      VSS  nmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ drives every divider reset across the lane
Nmpr1    RST_DIV  en       VDD      VDD  pmos_slvt  nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07 $ drives every divider reset across the lane

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
Cw_held      held     VSS      {cwire*cscale}
Cw_or_stack  or_stack VSS      {cwire*cscale}
Cw_open_n    open_n   VSS      {cwire*cscale}
Cw_latch     latch    VSS      {cwire*cscale}
Cw_en        en       VSS      {cwire*cscale}
Cw_keep1     keep1    VSS      {cwire*cscale}
Cw_keep2     keep2    VSS      {cwire*cscale}
Cw_enb       enb      VSS      {cwire*cscale}
Cw_gate_n    gate_n   VSS      {cwire*cscale}
Cw_stack1    stack1   VSS      {cwire*cscale}
Cw_gate_p    gate_p   VSS      {cwire*cscale}
Cw_stack2    stack2   VSS      {cwire*cscale}

.ends preamble_gate
