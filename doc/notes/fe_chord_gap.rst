.. ===========================================================================
.. fe_chord_gap.rst    Chord resistance far above the small-signal Rin
.. ===========================================================================

Chord resistance far above the small-signal Rin
===============================================

With the SLVT unit inverter (one NMOS and one PMOS fin) the chord resistance
at the data levels is 17% to 35% above the small-signal Rin at every
condition. The sweep of all codes gave the following ratios at the code
nearest 40 Ohm.

==============  =====  =====  =====  =======  ======
Ratio           tt     ss     ff     ss_cold  ff_hot
==============  =====  =====  =====  =======  ======
Chord high/Rin  1.230  1.180  1.282  1.267    1.173
Chord low/Rin   1.280  1.312  1.246  1.350    1.220
==============  =====  =====  =====  =======  ======

The cause is the device itself. At the trip point the overdrive is about
0.12 V, while the pad swings 0.17 to 0.18 V, so one device of the inverter
turns off and the other runs short of current. The fe_stage testbench at tt
puts the base-leg PMOS at gm/gds of 1.35 when the line is low (Vsd 0.24 V
against a saturation voltage of 0.36 V). Both devices are in triode at the
data levels at tt, ss and ff. With the output held at the trip point the
inverter alone delivers 81% (pad low) and 88% (pad high) of its small-signal
current, and the output swing takes the rest. In a simplified stage a header
five times as large recovered 3%, and diode-connected devices from pad to OUT 6%
to 9% while making the pad nonlinear. Removing the fe_gain load made it
worse (ratios of 1.43 and 1.47), because A1 rose to 1.34. A lower A1 would
help, but A1 must stay between 0.9 and 1.1.

Higher-threshold units were tried in the same sweep. At tt a unit of three
RVT PMOS fins and two RVT NMOS fins gives ratios of 0.956 (high) and 1.011
(low), because the devices sit nearer subthreshold at the trip point. It
fails elsewhere. At ss_cold its gm collapses (Rin runs from 171 to 56 Ohm
over the codes and 40 Ohm needs 453 units) and the ratios fall to 0.62. At
ss the low-level ratio is 1.18 and at ff 0.89, so the spread over the
corners is not smaller than with SLVT, only centred. An LVT unit gave 1.13
and 1.30 at tt, and an RVT PMOS with an LVT NMOS gave 1.27 and 1.00.

The SLVT unit was kept, because only it covers every condition with five
bits. Calibration centres the small-signal Rin, so both chords land near
48 to 55 Ohm, outside 36 to 44 Ohm. This is an open failure of the
termination against the specification's calibrated Rin at the data levels.
