.. ===========================================================================
.. sampler_demux_rising_chain.rst    Slack deck measured one chain twice
.. ===========================================================================

Slack deck measured the falling chain twice
===========================================

``benches/sampler_demux.sp`` printed the same setup and hold slack for the
rising and the falling sampler at every corner and crossing, to 0.0001 ps.
The rising and falling chains are built alike, but their first edges differ
by fractions of a picosecond, so an exact match was suspect. The slack of
both chains was measured again from the waveforms of the tt run: the rising
chain gave 94.2273 ps of setup slack for 20 mV bits where the deck printed
94.2284 ps, which was the falling chain's own figure.

The deck chose each chain with ``if $chain eq r``. ngspice reads a bare name
in an ``if`` as a vector expression, so the test was false for both passes
of the loop, and both passes measured CKB, CKF2 and QF. The rising chain's
slack was never measured.

The deck now compares the strings with ``strcmp``. A test runs the deck's
own measurement section on synthetic clocks and data whose chains have
different slack (94 and 90 ps of setup) and checks each printed figure, and
it fails on the earlier deck, which printed 90 ps for both.
