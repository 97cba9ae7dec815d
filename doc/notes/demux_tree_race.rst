.. ===========================================================================
.. demux_tree_race.rst    Plain two-level latch tree fails the 60 ps rule
.. ===========================================================================

Plain latch tree races its own clock
====================================

The first demux plan was the textbook tree: two latches on CK2 (one
transparent while CK2 is low, one while it is high), each followed by a
pair of latches on CK4. Worked through edge by edge, before any run, it
failed the rule that every latch closes at least 60 ps from a data edge at
its input.

The cause is that CK4 only switches at CK2 rising edges. The latch that
captures on the CK2 falling edge reopens at the next CK2 rising edge, and
that is exactly when the CK4 latch behind it closes, so its hold margin is
one latch delay (about 15 ps). A master-slave flop on CK2 has the same race
between its master and slave. Even with that branch retimed, the four
outputs changed at four different times and shared a stable window of
about 100 ps, too little for the capture on RCK.

The fix is a tree of slot latches, each transparent for one 200 ps slot
(one phase of CK2 ANDed with one phase of CK4). Four latches take one bit
each from D, two more carry the two earlier bits over the next CK4 rising
edge, and four output latches, all transparent in the same slot, update Q3
to Q0 together once per CK4 period. No latch closes within 75 ps of a data
edge at its input. The PRBS7 check of sampler, demux and ideal divider
clocks at tt, ss and ff (divider delay 15 ps and 40 ps) confirmed the
margins and the bit order.
