.. ===========================================================================
.. channel_ladder_dispersion.rst    Lumped ladder rounded the pulse peak
.. ===========================================================================

Pulse peak of the plain ladder
==============================

The first ladder had uncoupled L-C segments of 3.8 ps with the loss branches
in every second segment. Its S21 matched the line equations within 0.1 dB up
to 10 GHz, yet the ngspice pulse response (100 ps pulse, 15 ps edges, tt,
``victim_bench`` in ``lonar/channel.py``) peaked 5.4 ps before the inverse
FFT of the equation S21, against a 3 ps limit. The peak of that response is
the arrival of the falling edge, so it is as sharp as the edge. The lumped
chain spreads a sharp edge through its fourth-order dispersion and moves the
peak early. Halving the segment delay only brought the error to 2 ps, at
twice the element count.

Consecutive segment inductors of each trace are now coupled with k = 0.1,
which cancels the fourth-order term of the chain's dispersion relation, and
the inductor values are divided by 1.2 to keep the line inductance. The same
3.8 ps segments now peak 2.2 ps early, with 1.2 ps of that from the coupling
to the terminated neighbours (the uncoupled trace is 0.9 ps early). The RMS
difference fell from 0.4% to 0.2% of the peak.
