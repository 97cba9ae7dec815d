.. ===========================================================================
.. zq_rin_sweep_step.rst    Rin chord sweep lost Newton at ff, high passives
.. ===========================================================================

Rin chord sweep lost Newton at ff with high passives
====================================================

The zq bench stopped at ff with rscale 1.15 and cscale 1.10 (ff_rc_high).
The Rin deck of seed 3, at code 13, found the operating point at the trip
point, the small-signal Rin (39.80 Ohm) and the chord at the high level,
but the sweep towards 0 V failed at its first step, from 0.3454 V to
0.2763 V. Gmin and source stepping are off in every zq deck, so ngspice fell
back on its transient operating point, which failed with "trouble with node
padc".

The deck was rerun alone from its run folder. With ``itl2=500``, with a
10 GOhm ``rshunt`` and with KLU it failed at the same point. Sweeps of eight,
ten and twenty steps converged, and the low chord came out at 40.32 Ohm in
all three. In 17 mV steps the pad falls from 0.346 V to 0.1725 V by equal
increments of 8.6 mV while the current rises evenly to 4.31 mA, so the
termination has no fold or second state on this path. Newton from the
neighbouring point simply did not reach a 69 mV step.

Both chord sweeps of the Rin deck now take 20 steps (``RIN_STEPS`` in
``lonar/zq.py``). The end points, and so the chords, are the same. A sweep
that does not reach its rail still stops the bench. The node deck keeps its
five steps, which converged at every corner and crossing run so far.
