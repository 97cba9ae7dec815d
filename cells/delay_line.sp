* =============================================================================
* delay_line.sp    Strobe delay line with coarse taps and fine loads
* =============================================================================

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

.subckt delay_line_inv A Y VDD VSS
NP    Y       A       VDD     VDD  pmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ static code line, speed is no concern
NN    Y       A       VSS     VSS  nmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ static code line, speed is no concern
.ends delay_line_inv

.subckt delay_line_nor2 A B Y VDD VSS
NPA   STACK   A       VDD     VDD  pmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ static select, speed is no concern
NPB   Y       B       STACK   VDD  pmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ static select, speed is no concern
NNA   Y       A       VSS     VSS  nmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ static select, speed is no concern
NNB   Y       B       VSS     VSS  nmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ static select, speed is no concern
CSTACK    STACK     VSS {cwire*cscale}
.ends delay_line_nor2

* The enable devices sit next to the shared output, so a disabled input
* toggles only its own stack node.
.subckt delay_line_tap IN OUT EN ENB VDD VSS
NPD   PSTACK  IN      VDD     VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ one of four drains on a group node
NPE   OUT     ENB     PSTACK  VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ one of four drains on a group node
NNE   OUT     EN      NSTACK  VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ one of four drains on a group node
NND   NSTACK  IN      VSS     VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ one of four drains on a group node
CPSTACK   PSTACK    VSS {cwire*cscale}
CNSTACK   NSTACK    VSS {cwire*cscale}
.ends delay_line_tap

.subckt delay_line_group IN OUT EN ENB VDD VSS
NPD   PSTACK  IN      VDD     VDD  pmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ one of four drains on the mux node
NPE   OUT     ENB     PSTACK  VDD  pmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ one of four drains on the mux node
NNE   OUT     EN      NSTACK  VSS  nmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ one of four drains on the mux node
NND   NSTACK  IN      VSS     VSS  nmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ one of four drains on the mux node
CPSTACK   PSTACK    VSS {cwire*cscale}
CNSTACK   NSTACK    VSS {cwire*cscale}
.ends delay_line_group


* -----------------------------------------------------------------------------
* Delay stages
* -----------------------------------------------------------------------------

.subckt delay_line_stage IN OUT VDD VSS
NP1   MID     IN      VDD     VDD  pmos_slvt nfin=2  nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ sets the coarse step with the load on MID
NN1   MID     IN      VSS     VSS  nmos_slvt nfin=2  nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ sets the coarse step with the load on MID
NCN   VSS     MID     VSS     VSS  nmos_slvt nfin=5  nf=1 asej=3.645e-15 adej=3.645e-15 psej=3.24e-07 pdej=3.24e-07        $ 5 and 4 fins set the coarse step near 16 ps at ss
NCP   VDD     MID     VDD     VDD  pmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 5 and 4 fins set the coarse step near 16 ps at ss
NP2   OUT     MID     VDD     VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ 3 fins, so the tap wire adds what the fine units' wire adds
NN2   OUT     MID     VSS     VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ 3 fins, so the tap wire adds what the fine units' wire adds
CMID      MID       VSS {cwire*cscale}
.ends delay_line_stage

* An unused load is held at VSS rather than left floating behind its open
* switch. A floating gate load had no DC path, and the operating point of a
* deck with the line fell back to gmin stepping.
.subckt delay_line_unit NODE ON OFF VDD VSS
NSN   NODE    ON      LOAD    VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ 3 fins hide less of the load on the first steps
NSP   NODE    OFF     LOAD    VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ 3 fins hide less of the load on the first steps
NCN   VSS     LOAD    VSS     VSS  nmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins keep the wire near its share in a coarse stage
NCP   VDD     LOAD    VDD     VDD  pmos_slvt nfin=4  nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins keep the wire near its share in a coarse stage
NLD   LOAD    OFF     VSS     VSS  nmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ holds an unused load at VSS, smallest drain
CLOAD     LOAD      VSS {cwire*cscale}
.ends delay_line_unit

* A fine step is one unit on MID and one on OUT, so a CK edge passes both an
* NMOS and a PMOS as in a coarse stage. Loads on one node alone scale with
* corner unlike the coarse stage.
.subckt delay_line_fine IN OUT F2 FB2 F1 FB1 F0 FB0 VDD VSS
NP1   MID     IN      VDD     VDD  pmos_slvt nfin=21 nf=1 asej=1.531e-14 adej=1.531e-14 psej=1.188e-06 pdej=1.188e-06      $ sets the fine step with the units on MID
NN1   MID     IN      VSS     VSS  nmos_slvt nfin=21 nf=1 asej=1.531e-14 adej=1.531e-14 psej=1.188e-06 pdej=1.188e-06      $ sets the fine step with the units on MID
NP2   OUT     MID     VDD     VDD  pmos_slvt nfin=12 nf=1 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07        $ sets the fine step with the units on OUT
NN2   OUT     MID     VSS     VSS  nmos_slvt nfin=12 nf=1 asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07        $ sets the fine step with the units on OUT

* One unit pair a step, each on its own node, so the wire load scales
XMID0  MID  F2 FB2 VDD VSS delay_line_unit
XOUT0  OUT  F2 FB2 VDD VSS delay_line_unit
XMID1  MID  F2 FB2 VDD VSS delay_line_unit
XOUT1  OUT  F2 FB2 VDD VSS delay_line_unit
XMID2  MID  F2 FB2 VDD VSS delay_line_unit
XOUT2  OUT  F2 FB2 VDD VSS delay_line_unit
XMID3  MID  F2 FB2 VDD VSS delay_line_unit
XOUT3  OUT  F2 FB2 VDD VSS delay_line_unit
XMID4  MID  F1 FB1 VDD VSS delay_line_unit
XOUT4  OUT  F1 FB1 VDD VSS delay_line_unit
XMID5  MID  F1 FB1 VDD VSS delay_line_unit
XOUT5  OUT  F1 FB1 VDD VSS delay_line_unit
XMID6  MID  F0 FB0 VDD VSS delay_line_unit
XOUT6  OUT  F0 FB0 VDD VSS delay_line_unit

CMID      MID       VSS {cwire*cscale}
.ends delay_line_fine

* The input inverter keeps the fine stage's 21-fin input off GCK, which
* drives eight lines. It inverts, so the buffer after the fine stage is a
* single inverter and TAP0 keeps its polarity.
.subckt delay_line_input IN OUT VDD VSS
NP    OUT     IN      VDD     VDD  pmos_slvt nfin=7  nf=1 asej=5.103e-15 adej=5.103e-15 psej=4.32e-07 pdej=4.32e-07        $ same CK_IN load as the former 7-fin fine input
NN    OUT     IN      VSS     VSS  nmos_slvt nfin=7  nf=1 asej=5.103e-15 adej=5.103e-15 psej=4.32e-07 pdej=4.32e-07        $ same CK_IN load as the former 7-fin fine input
.ends delay_line_input

.subckt delay_line_buffer IN OUT VDD VSS
NP    OUT     IN      VDD     VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ keeps the fine loads off TAP0, drives it as a stage would
NN    OUT     IN      VSS     VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ keeps the fine loads off TAP0, drives it as a stage would
.ends delay_line_buffer

* =============================================================================
* delay_line
* =============================================================================

.subckt delay_line CK_IN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CK CKB VDD VSS

* -----------------------------------------------------------------------------
* Code decode
* -----------------------------------------------------------------------------

XCODEB6     CODE6     CODEB6     VDD VSS delay_line_inv
XCODEB5     CODE5     CODEB5     VDD VSS delay_line_inv
XCODEB4     CODE4     CODEB4     VDD VSS delay_line_inv
XCODEB3     CODE3     CODEB3     VDD VSS delay_line_inv
XCODEB2     CODE2     CODEB2     VDD VSS delay_line_inv
XCODEB1     CODE1     CODEB1     VDD VSS delay_line_inv
XCODEB0     CODE0     CODEB0     VDD VSS delay_line_inv

* Fine selects are buffered so that unit switching never couples into the
* code inputs
XFINE2      CODEB2    FINE2      VDD VSS delay_line_inv
XFINEB2     FINE2     FINEB2     VDD VSS delay_line_inv
XFINE1      CODEB1    FINE1      VDD VSS delay_line_inv
XFINEB1     FINE1     FINEB1     VDD VSS delay_line_inv
XFINE0      CODEB0    FINE0      VDD VSS delay_line_inv
XFINEB0     FINE0     FINEB0     VDD VSS delay_line_inv

XSELTAP0   CODE4   CODE3   TAPSEL0     VDD VSS delay_line_nor2
XSELBTAP0  TAPSEL0         TAPSELB0    VDD VSS delay_line_inv
XSELTAP1   CODE4   CODEB3  TAPSEL1     VDD VSS delay_line_nor2
XSELBTAP1  TAPSEL1         TAPSELB1    VDD VSS delay_line_inv
XSELTAP2   CODEB4  CODE3   TAPSEL2     VDD VSS delay_line_nor2
XSELBTAP2  TAPSEL2         TAPSELB2    VDD VSS delay_line_inv
XSELTAP3   CODEB4  CODEB3  TAPSEL3     VDD VSS delay_line_nor2
XSELBTAP3  TAPSEL3         TAPSELB3    VDD VSS delay_line_inv
XSELGROUP0 CODE6   CODE5   GROUPSEL0   VDD VSS delay_line_nor2
XSELBGROUP0 GROUPSEL0       GROUPSELB0  VDD VSS delay_line_inv
XSELGROUP1 CODE6   CODEB5  GROUPSEL1   VDD VSS delay_line_nor2
XSELBGROUP1 GROUPSEL1       GROUPSELB1  VDD VSS delay_line_inv
XSELGROUP2 CODEB6  CODE5   GROUPSEL2   VDD VSS delay_line_nor2
XSELBGROUP2 GROUPSEL2       GROUPSELB2  VDD VSS delay_line_inv
XSELGROUP3 CODEB6  CODEB5  GROUPSEL3   VDD VSS delay_line_nor2
XSELBGROUP3 GROUPSEL3       GROUPSELB3  VDD VSS delay_line_inv

* -----------------------------------------------------------------------------
* Fine stage and coarse chain
* -----------------------------------------------------------------------------

XINPUT     CK_IN   FINEIN  VDD VSS delay_line_input
XFINE      FINEIN  FINEOUT FINE2 FINEB2 FINE1 FINEB1 FINE0 FINEB0 VDD VSS delay_line_fine
XBUFFER    FINEOUT TAP0    VDD VSS delay_line_buffer
XSTAGE1    TAP0    TAP1    VDD VSS delay_line_stage
XSTAGE2    TAP1    TAP2    VDD VSS delay_line_stage
XSTAGE3    TAP2    TAP3    VDD VSS delay_line_stage
XSTAGE4    TAP3    TAP4    VDD VSS delay_line_stage
XSTAGE5    TAP4    TAP5    VDD VSS delay_line_stage
XSTAGE6    TAP5    TAP6    VDD VSS delay_line_stage
XSTAGE7    TAP6    TAP7    VDD VSS delay_line_stage
XSTAGE8    TAP7    TAP8    VDD VSS delay_line_stage
XSTAGE9    TAP8    TAP9    VDD VSS delay_line_stage
XSTAGE10   TAP9    TAP10   VDD VSS delay_line_stage
XSTAGE11   TAP10   TAP11   VDD VSS delay_line_stage
XSTAGE12   TAP11   TAP12   VDD VSS delay_line_stage
XSTAGE13   TAP12   TAP13   VDD VSS delay_line_stage
XSTAGE14   TAP13   TAP14   VDD VSS delay_line_stage
XSTAGE15   TAP14   TAP15   VDD VSS delay_line_stage

* Load TAP15 as a next stage would
NPEND TAPEND  TAP15   VDD     VDD  pmos_slvt nfin=2  nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ input of a next stage
NNEND TAPEND  TAP15   VSS     VSS  nmos_slvt nfin=2  nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ input of a next stage

* -----------------------------------------------------------------------------
* Tap mux
* -----------------------------------------------------------------------------

XTAP0      TAP0    GROUP0 TAPSEL0   TAPSELB0   VDD VSS delay_line_tap
XTAP1      TAP1    GROUP0 TAPSEL1   TAPSELB1   VDD VSS delay_line_tap
XTAP2      TAP2    GROUP0 TAPSEL2   TAPSELB2   VDD VSS delay_line_tap
XTAP3      TAP3    GROUP0 TAPSEL3   TAPSELB3   VDD VSS delay_line_tap
XTAP4      TAP4    GROUP1 TAPSEL0   TAPSELB0   VDD VSS delay_line_tap
XTAP5      TAP5    GROUP1 TAPSEL1   TAPSELB1   VDD VSS delay_line_tap
XTAP6      TAP6    GROUP1 TAPSEL2   TAPSELB2   VDD VSS delay_line_tap
XTAP7      TAP7    GROUP1 TAPSEL3   TAPSELB3   VDD VSS delay_line_tap
XTAP8      TAP8    GROUP2 TAPSEL0   TAPSELB0   VDD VSS delay_line_tap
XTAP9      TAP9    GROUP2 TAPSEL1   TAPSELB1   VDD VSS delay_line_tap
XTAP10     TAP10   GROUP2 TAPSEL2   TAPSELB2   VDD VSS delay_line_tap
XTAP11     TAP11   GROUP2 TAPSEL3   TAPSELB3   VDD VSS delay_line_tap
XTAP12     TAP12   GROUP3 TAPSEL0   TAPSELB0   VDD VSS delay_line_tap
XTAP13     TAP13   GROUP3 TAPSEL1   TAPSELB1   VDD VSS delay_line_tap
XTAP14     TAP14   GROUP3 TAPSEL2   TAPSELB2   VDD VSS delay_line_tap
XTAP15     TAP15   GROUP3 TAPSEL3   TAPSELB3   VDD VSS delay_line_tap

XGROUP0    GROUP0  MUX    GROUPSEL0 GROUPSELB0 VDD VSS delay_line_group
XGROUP1    GROUP1  MUX    GROUPSEL1 GROUPSELB1 VDD VSS delay_line_group
XGROUP2    GROUP2  MUX    GROUPSEL2 GROUPSELB2 VDD VSS delay_line_group
XGROUP3    GROUP3  MUX    GROUPSEL3 GROUPSELB3 VDD VSS delay_line_group

* -----------------------------------------------------------------------------
* Output split and drivers
* -----------------------------------------------------------------------------

* The pass gate stands in for the complement inverter in the true path, and
* the weak cross-coupled pair pulls the two predriver outputs into step.
NTN   TRUE1   VDD     MUX     VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ matches the complement inverter delay
NTP   TRUE1   VSS     MUX     VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ matches the complement inverter delay
NPC1  COMP1   MUX     VDD     VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ complement split
NNC1  COMP1   MUX     VSS     VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ complement split
NPT2  TRUE2   TRUE1   VDD     VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ predriver, fan-out near 2 into the driver
NNT2  TRUE2   TRUE1   VSS     VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ predriver, fan-out near 2 into the driver
NPC2  COMP2   COMP1   VDD     VDD  pmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ predriver, fan-out near 2 into the driver
NNC2  COMP2   COMP1   VSS     VSS  nmos_slvt nfin=3  nf=1 asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ predriver, fan-out near 2 into the driver
NPX1  COMP2   TRUE2   VDD     VDD  pmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ weak, aligns without slowing
NNX1  COMP2   TRUE2   VSS     VSS  nmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ weak, aligns without slowing
NPX2  TRUE2   COMP2   VDD     VDD  pmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ weak, aligns without slowing
NNX2  TRUE2   COMP2   VSS     VSS  nmos_slvt nfin=1  nf=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ weak, aligns without slowing
NPCK  CK      TRUE2   VDD     VDD  pmos_slvt nfin=6  nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07        $ two sampler clocks and a divider, 40 fins
NNCK  CK      TRUE2   VSS     VSS  nmos_slvt nfin=6  nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07        $ two sampler clocks and a divider, 40 fins
NPCKB CKB     COMP2   VDD     VDD  pmos_slvt nfin=6  nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07        $ two sampler clocks and a divider, 40 fins
NNCKB CKB     COMP2   VSS     VSS  nmos_slvt nfin=6  nf=1 asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07        $ two sampler clocks and a divider, 40 fins

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------

CCODEB6   CODEB6    VSS {cwire*cscale}
CCODEB5   CODEB5    VSS {cwire*cscale}
CCODEB4   CODEB4    VSS {cwire*cscale}
CCODEB3   CODEB3    VSS {cwire*cscale}
CCODEB2   CODEB2    VSS {cwire*cscale}
CCODEB1   CODEB1    VSS {cwire*cscale}
CCODEB0   CODEB0    VSS {cwire*cscale}
CFINE2    FINE2     VSS {cwire*cscale}
CFINE1    FINE1     VSS {cwire*cscale}
CFINE0    FINE0     VSS {cwire*cscale}
CFINEB2   FINEB2    VSS {cwire*cscale}
CFINEB1   FINEB1    VSS {cwire*cscale}
CFINEB0   FINEB0    VSS {cwire*cscale}
CTAPSEL0  TAPSEL0   VSS {cwire*cscale}
CTAPSEL1  TAPSEL1   VSS {cwire*cscale}
CTAPSEL2  TAPSEL2   VSS {cwire*cscale}
CTAPSEL3  TAPSEL3   VSS {cwire*cscale}
CTAPSELB0 TAPSELB0  VSS {cwire*cscale}
CTAPSELB1 TAPSELB1  VSS {cwire*cscale}
CTAPSELB2 TAPSELB2  VSS {cwire*cscale}
CTAPSELB3 TAPSELB3  VSS {cwire*cscale}
CGROUPSEL0 GROUPSEL0 VSS {cwire*cscale}
CGROUPSEL1 GROUPSEL1 VSS {cwire*cscale}
CGROUPSEL2 GROUPSEL2 VSS {cwire*cscale}
CGROUPSEL3 GROUPSEL3 VSS {cwire*cscale}
CGROUPSELB0 GROUPSELB0 VSS {cwire*cscale}
CGROUPSELB1 GROUPSELB1 VSS {cwire*cscale}
CGROUPSELB2 GROUPSELB2 VSS {cwire*cscale}
CGROUPSELB3 GROUPSELB3 VSS {cwire*cscale}
CFINEIN   FINEIN    VSS {cwire*cscale}
CFINEOUT  FINEOUT   VSS {cwire*cscale}
CTAP0     TAP0      VSS {cwire*cscale}
CTAP1     TAP1      VSS {cwire*cscale}
CTAP2     TAP2      VSS {cwire*cscale}
CTAP3     TAP3      VSS {cwire*cscale}
CTAP4     TAP4      VSS {cwire*cscale}
CTAP5     TAP5      VSS {cwire*cscale}
CTAP6     TAP6      VSS {cwire*cscale}
CTAP7     TAP7      VSS {cwire*cscale}
CTAP8     TAP8      VSS {cwire*cscale}
CTAP9     TAP9      VSS {cwire*cscale}
CTAP10    TAP10     VSS {cwire*cscale}
CTAP11    TAP11     VSS {cwire*cscale}
CTAP12    TAP12     VSS {cwire*cscale}
CTAP13    TAP13     VSS {cwire*cscale}
CTAP14    TAP14     VSS {cwire*cscale}
CTAP15    TAP15     VSS {cwire*cscale}
CTAPEND   TAPEND    VSS {cwire*cscale}
CGROUP0   GROUP0    VSS {cwire*cscale}
CGROUP1   GROUP1    VSS {cwire*cscale}
CGROUP2   GROUP2    VSS {cwire*cscale}
CGROUP3   GROUP3    VSS {cwire*cscale}
CMUX      MUX       VSS {cwire*cscale}
CTRUE1    TRUE1     VSS {cwire*cscale}
CTRUE2    TRUE2     VSS {cwire*cscale}
CCOMP1    COMP1     VSS {cwire*cscale}
CCOMP2    COMP2     VSS {cwire*cscale}

.ends delay_line
