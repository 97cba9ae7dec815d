.. ===========================================================================
.. fe_diode_load_power.rst    Diode-loaded termination over its power budget
.. ===========================================================================

Diode-loaded termination over its power budget
==============================================

The first linear termination followed the plan's form: legs with the
inverter gate on the pad, a low A1 and diode-connected unit inverters at OUT
for a large output conductance. Each leg carried its input units, a number of
diode units per input unit and an RF slice with a 4-fin-a-unit switch. The
following table gives the span of the three points (small-signal Rin and the
chords at both data levels) at code 16 with 250 input units.

============  =====  =====  =====  =======  ======
Diode units   tt     ss     ff     ss_cold  ff_hot
============  =====  =====  =====  =======  ======
2 per input   6.0%   6.4%   5.7%   7.6%     4.2%
3 per input   4.5%   4.7%   4.3%   5.6%     3.1%
============  =====  =====  =====  =======  ======

With two diode units the span missed 6% at ss and ss_cold. With three it met
6%, with A1 of 0.06 to 0.15, but 40 Ohm at tt then needed about 245 input and
735 diode units. At the unit's bias current of 9.2 uA at tt that is about
6.3 mW per fe_term, against 3.5 mW in the budget, and three instances would
have taken the lane to about 2.0 pJ/bit. The cause is that the input devices
still see the whole pad swing, so they compress by 15% to 29%, and only a
large output conductance can hide it.

An earlier run of the same form with one switch fin per unit gave a 10% span
at tt, because the switch held about 32 Ohm of RF and its resistance moved
with the voltage across it.

The fix was to move the inverter gate to the middle of its RF slice. The
devices then carry the same line current with about 0.4 of the pad swing and
stay in saturation, and 40 Ohm at tt needs about 430 units (2.8 mW) with a
span of 1.6% to 3.0% at every condition.
