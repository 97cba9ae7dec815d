* =============================================================================
* standins.sp    Behavioural stand-ins for lane bench development
* =============================================================================
* Development only. These models share the cells' names and ports so that the
* lane script can be exercised before every block is transistors. They are
* never listed in sign-off and never included in a signed-off run.

.param vt_standin=0.34

* ---------------------------------------------------------------------------
* Analog front end
* ---------------------------------------------------------------------------
.subckt tx_driver D PAD VDD VSS
bdrv out VSS v = v(VDD)*(1+tanh((v(D)-v(VDD)/2)*30))/2
rout out PAD 40
.ends tx_driver

.subckt fe_term IN OUT EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS
rin IN vt 40
vt vt VSS {vt_standin}
bout OUT VSS v = {vt_standin} - (v(IN)-{vt_standin})
.ends fe_term

.subckt fe_gain IN OUT EN VDD VSS
bout raw VSS v = max(0, min(v(VDD), {vt_standin} - 3*(v(IN)-{vt_standin})))
rout raw OUT 200
cout OUT VSS 2f
.ends fe_gain

.subckt vref_replica VREF EN VDD VSS
vref VREF VSS {vt_standin}
.ends vref_replica

.subckt zq_replica PAD ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 EN VDD VSS
rleak PAD VSS 1g
.ends zq_replica

.subckt zq_comparator INP INN CK OUT VDD VSS
rout OUT VSS 1meg
.ends zq_comparator

.subckt strobe_amp INP INN EN OUT OUTB VDD VSS
bo  OUT  VSS v = v(EN) > v(VDD)/2 ? v(VDD)*(1+tanh((v(INP)-v(INN))*40))/2 : 0
bob OUTB VSS v = v(EN) > v(VDD)/2 ? v(VDD)*(1-tanh((v(INP)-v(INN))*40))/2 : v(VDD)
.ends strobe_amp

* ---------------------------------------------------------------------------
* Clocking
* ---------------------------------------------------------------------------
.subckt preamble_gate CLK CLKB GATE_EN GCK GCKB RST_DIV VDD VSS
bg   GCK     VSS v = v(CLK)*(v(GATE_EN) > v(VDD)/2 ? 1 : 0)
bgb  GCKB    VSS v = v(VDD) - v(GCK)
brst RST_DIV VSS v = v(GATE_EN) > v(VDD)/2 ? 0 : v(VDD)
.ends preamble_gate

* The line's delay is a lossless line set by the parameter standin_delay, so
* the CODE pins are not read.
.subckt delay_line CK_IN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CK CKB VDD VSS
tline CK_IN VSS dly VSS z0=50 td={standin_delay}
rterm dly VSS 50
bck  CK  VSS v = v(VDD)*(1+tanh((v(dly)-v(VDD)/2)*40))/2
bckb CKB VSS v = v(VDD) - v(CK)
.ends delay_line

.model sa_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model sa_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.model sa_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model sa_lat d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model sa_inv d_inverter(rise_delay=1p fall_delay=1p)

.subckt sampler IN VREF CK CKB Q QB VDD VSS
bdiff d VSS v = 0.35 + 10*(v(IN)-v(VREF))
aadc [d CK CKB] [dd dck dckb] sa_adc
aff  dd dck NULL NULL fired firedb sa_dff
alat fired dckb NULL NULL dq dqb sa_lat
adac [dq dqb] [Q QB] sa_dac
.ends sampler

.subckt divider CK RST CK2 CK2B CK4 CK4B VDD VSS
aadc [CK RST] [dck drst] sa_adc
aff2 d2b dck NULL drst q2 d2b sa_dff
aff4 d4b q2 NULL drst q4 d4b sa_dff
adac [q2 d2b q4 d4b] [CK2 CK2B CK4 CK4B] sa_dac
.ends divider

* Even bits are taken on CK2 rising and moved to CK2 falling, so both halves of
* a pair change 200 ps from every CK4 edge. All four outputs change together
* on CK4 falling, oldest bit on Q0.
.subckt demux D CK2 CK2B CK4 CK4B Q3 Q2 Q1 Q0 VDD VSS
aadc [D CK2 CK2B CK4 CK4B] [dd c2 c2b c4 c4b] sa_adc
ae  dd  c2  NULL NULL de  deb  sa_dff
ao  dd  c2b NULL NULL do  dob  sa_dff
ae2 de  c2b NULL NULL de2 de2b sa_dff
aa0 de2 c4  NULL NULL a0  a0b  sa_dff
aa1 do  c4  NULL NULL a1  a1b  sa_dff
ab0 de2 c4b NULL NULL b0  b0b  sa_dff
ab1 do  c4b NULL NULL b1  b1b  sa_dff
ar0 a0  c4b NULL NULL r0  r0b  sa_dff
ar1 a1  c4b NULL NULL r1  r1b  sa_dff
adac [r0 r1 b0 b1] [Q0 Q1 Q2 Q3] sa_dac
.ends demux
