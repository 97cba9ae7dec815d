.. ===========================================================================
.. zq_idle_time_step.rst    Time step of the ZQ idle transient
.. ===========================================================================

Time step of the ZQ idle transient
==================================

The transient of the ZQ path from idle covers 7.0 us, of which 6.55 us is
the quiet settle wait before the first comparison. With the trapezoidal
rule and a largest step of 50 ns, the first deck at tt reached the first
zq_ck rise in 185 time points and then stopped on a time step too small,
280 ps after the rise, while the StrongARM regenerated. Raising itl4 to 60
or holding the largest step at 2 ns did not help, and Gear integration
alone went on to stop at the next code step.

The device charges are not in the step control as the decks are written.
Every net carries a wire load of 0.15 fF, about 0.1 fC, while ngspice's
default charge tolerance is 10 fC, so no capacitor limited the step through
an edge and ngspice took steps that the ASAP7 models could not follow.

Three forms ran through at tt and were compared with a reference whose step
was held at 1 ps for 1.2 ns after every logic edge by the breakpoints of an
extra PWL source (74830 points, 200 CPU seconds).

=====================================  ======  =========  ==================
Setting                                Points  CPU (s)    Decision time (ps)
=====================================  ======  =========  ==================
1 ps after each edge (reference)       74830   199.6      413.6 to 526.6
Gear, chgtol 1e-18 C                   1885    16.8       410.1 to 514.6
Trapezoidal, chgtol 1e-18, 10 ps held  8334    40.4       413.2 to 525.1
Gear, chgtol 1e-18, 10 ps held         8728    38.6       413.0 to 526.4
=====================================  ======  =========  ==================

Every form gave the same answers, node - tap margins within 1 uV of the
reference and the same tap at the first comparison (516.807 mV). The deck
now uses Gear integration with chgtol at 1e-18 C and no held step, which
leaves the decision times within 12 ps (2.3%) of the reference. The
largest step stays at 50 ns, so the tap's RC of 0.75 us is followed in
about 15 steps a time constant.

At ss with low passives this free step later grew to the StrongARM's
regeneration time constant and the transient stopped in a decision, so the
step is now also held through every decision (see the note on the time
step through the ZQ idle decisions).
