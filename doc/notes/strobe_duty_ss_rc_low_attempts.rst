.. ===========================================================================
.. strobe_duty_ss_rc_low_attempts.rst    Duty-cycle error at ss_rc_low
.. ===========================================================================

Strobe chain duty-cycle error at ss with low passives
=====================================================

The strobe chain's worst duty-cycle error over the delay bench's 20 seeds
is 16.53 ps at ss_rc_low and 5.70 ps at ss on the committed cells
(``runs/duty_before_ss_rc_low.log``, ``runs/duty_before_ss.log``), against
the 4 ps budget. Three changes were run through the chain's duty deck
alone (the delay bench's chain run without mismatch and its 20 seeds), each
in a working copy of the tree with the changed cell. The records name the
deck command of that copy, which is not part of the committed Makefile.

The following table gives the worst seed of each attempt.

=======  =================================================  ======  ======  ======  =========
Attempt  Change                                             tt      ss      ff      ss_rc_low
=======  =================================================  ======  ======  ======  =========
none     committed cells                                    2.94    5.70    2.50    16.53
1        strobe_amp cross-coupled pair at one fin, output     1.74    3.43    1.40    7.74
         inverters 8:3 (n:p fins)
2        strobe_amp with 4-fin diode loads on a1 and b1,              3.65            6.79
         3-fin pair, 8:4 outputs
3        attempt 1's strobe_amp and fe_gain's first stage of  1.51    2.49    1.31    3.83
         90-fin devices (30 before)
=======  =================================================  ======  ======  ======  =========

Figures are in ps, from ``runs/duty_attempt_N_CORNER.log``. Attempt 1 was
also run at tt, ff and the other crossings (``runs/duty_attempt_1_*.log``).

The 3-fin cross-coupled pair of the committed strobe_amp latches, with 87
to 107 mV of hysteresis in INP less INN, so at the low swing of ss_rc_low
the input stage switches near the legs' slow tops. Attempts 1 and 2 lower
the error but leave ss_rc_low well above the budget, because the legs'
offset alone gives up to 5 ps at strobe_amp's inputs there. Attempt 3 adds
gain ahead of strobe_amp and meets the budget at every
corner run, ss_rc_low included. Neither attempt 1 nor attempt 3 is in the
committed cells, because no whole CI run has been made on them and fe_gain
also serves the DQ path: the lane, sampler timing, model and energy
rows have not been run on it, nor a whole CI run. Until they are, the rows
stay listed with attempt 3 as the best figure.
