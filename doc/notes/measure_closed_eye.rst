.. ===========================================================================
.. measure_closed_eye.rst    Strong postcursor read as a one-bit delay
.. ===========================================================================

Closed-eye case of the bit alignment search
===========================================

The first closed-eye test of ``find_bit_times`` used a synthetic PRBS7 wave
whose postcursor (120 mV) was larger than its main tap (100 mV), with
raised-cosine edges of 40 ps at 10 Gb/s. The search did not report a closed
eye. It returned an open eye of 40 mV one UI later than the true delay,
because such a wave carries each bit more strongly in the following UI than
in its own. The search is correct, so the test now builds its closed eye from
bits unrelated to the sent sequence, and the strong-postcursor wave is kept
as its own case that expects the one-UI shift and the 40 mV height.

This matters on the lane: a channel whose postcursor exceeds its main cursor
will align one bit late and show an eye there. The delay that the search
returns should be checked against the expected channel latency. The run
that showed it was ``tests/test_measure.py`` under pytest, with no simulator
deck involved.
