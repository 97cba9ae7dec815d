.. ===========================================================================
.. wake_strobe_ready.rst    Strobe path readiness judged by its levels
.. ===========================================================================

Strobe path readiness judged by its levels
==========================================

The first idle exit deck of the model bench took the strobe path as ready
once both strobe legs' gain outputs and both strobe_amp outputs had come
within 2 mV of their final levels with the strobe static low, and doubled
the wait after EN, at most three runs, while they had not. At tt the path
was ready 0.13 ns after EN. At ss the bench stopped after 21 CPU minutes:
the legs' static outputs (82 mV and 570 mV with the strobe low) still moved
by about 1 mV a nanosecond 6.4 ns after EN.

Cause: with the strobe static, each leg's gain stage sits in saturation at
a level set by its slow bias nodes, and that level has no bearing on the
timing of the first edges once the strobe toggles. The rule measured a
settling that the gate's opening does not depend on.

Fix: the wait is judged by what LP-3 asks of it. After a wait of one
controller clock, the idle exit's opening must frame as the normal opening
of the same deck: the same GCK and CK edges raise the first RCK and CK4,
and RCK less CK4 agrees within 1 ps. The wait is doubled while it does
not. One controller clock was enough at tt, ss and ff, with RCK less CK4
within 0.2 ps of the normal opening (model bench, ``rck_minus_ck4_shift_ps``
in ``runs/signoff_ci.log``). The deck also runs at 10 Gb/s only, since the
wake-up does not depend on the rate, and the model bench took 2.8 to
3.1 CPU minutes a corner in that run.
