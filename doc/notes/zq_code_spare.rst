.. ===========================================================================
.. zq_code_spare.rst    Spare ZQ codes at ss
.. ===========================================================================

Spare ZQ codes at ss
====================

With a base leg of 305 units the zq bench found code 28 at ss, and one of
the 20 mismatch seeds (seed 12) calibrated to code 29. That left two codes
above it where the plan keeps three at each end. At ff the nominal code was
4 and the seeds found 4 or 5.

The seeds' crossings (the fractional code at which node - tap equals the
seed's comparator offset, between the two neighbouring codes that the
seed's search simulated) set the room. At ss they ran from 26.24 to 28.36
and at ff from 3.29 to 4.35 (``runs/zq_spare_base_NAME.log``, the zq bench
on the 305-unit cells with ``scripts/zq_code_steps.py`` on its run folder).
Calibration
picks the next whole code above the crossing, so every code moves down by
one when the crossings move by more than 0.36 and less than 1.29. The base
leg sets that move, since one LSB is 9 units and every code moves by about
1/9 for each unit added to the base.

Fix: the base leg was raised from 305 to 312 units in fe_term and in its
copy in zq_replica, with every device of the leg scaled by its units and
both RF halves at 10.5 kOhm / 312 = 33.654 Ohm. Seven units put the move
near the middle of the window. The enable buffers were left as sized, since
enb0 and en0 carry 2.3% more gate load. The crossings moved by 0.75 to 0.78
code. The following table gives the codes found over the 20 seeds, from
``runs/zq_spare_base_NAME.log`` and ``runs/zq_spare_attempt_1_NAME.log``.

===========  ==============  ==============  ===========  ==============
Condition    Codes,          Codes,          Spare below  Largest step,
             305 units       312 units       / above,     codes 3 to 28,
                                             312 units    312 units
===========  ==============  ==============  ===========  ==============
tt           14 to 15        13 to 15        13 / 16      2.79%
ss           27 to 29        26 to 28        26 / 3       2.75%
ff           4 to 5          3 to 4          3 / 27       2.79%
ss_cold      22 to 24        21 to 23        21 / 8       2.80%
ff_hot       9 to 10         8 to 9          8 / 22       2.76%
ss_rc_low    18 to 19        17 to 19        17 / 12      2.75%
ff_rc_high   13 to 14        12 to 13        12 / 18      2.79%
===========  ==============  ==============  ===========  ==============

The steps come from ``scripts/zq_code_steps.py``, which reads the high-level
chord of each nominal node deck. The largest step over all 32 codes, from
code 0 to 1, is 2.91% to 2.97%, against 2.97% to 3.04% with 305 units. The
seeds' crossings now lie between 25.46 and 27.58 at ss and between 2.52 and
3.57 at ff, so 0.42 code is left before a seed at ss would pick 29 and
0.52 code before one at ff would pick 2. Every Rin and chord lies between
38.59 and 41.68 Ohm, the comparator error stays at 1.42% or less, and at
ss the search from idle now agrees with the DC table (code 27). At tt the
seeds spread over three codes, so the spread of Rin there rose from 2.13%
to 4.15%, a reported figure with no limit.

fe_term is in the DQ and both strobe legs, so other benches were run on
the attempt's cells through signoff
(``runs/zq_spare_attempt_1_BENCH_CORNER.log``) and compared with the CI run
on 44daacd (``runs/signoff_ci.log``). The sampler_timing bench at tt gives
the same figures, since its decks hold no fe_term. The model bench at tt
still finds code 14, with the timing margin (0.614 UI), the idle exit (6
and 5 words) and the VREF settling unchanged. The cascade gain moved from
7.521 to 7.533 and its delay from 0.249 to 0.263 ps. The delay bench at
ss, whose strobe legs sit at code 16 at every corner, gives a worst
duty-cycle error of 5.700 ps against 5.695 ps and moves no other figure by
more than 0.1 ps. The lane bench was not run again on these cells.

This one attempt met the row, so the cells were kept. The zq bench was
then recorded at tt, ss and ff through signoff (``runs/zq_NAME.log``) and
at the crossings (``runs/crossed_zq_NAME.log``), with the same figures as
the attempt.
