.. ===========================================================================
.. lane_fe_rin_nodesets.rst    Lane's DC decks at ss and -40 C
.. ===========================================================================

Operating points of the lane's DC decks
=======================================

The lane bench runs ``benches/fe_rin.sp`` at the trained ZQ code for its
review figures (Rin at the trip point and at both data levels, A1 and the
replica's match). At ss and -40 C the deck found no operating point from
0 V. ngspice fell back to a transient operating point, which also failed
("trouble with node pad") after 4.8 CPU minutes, so the lane bench stopped
before its first lane run.

The pad of the small-signal copy floats on a zero-current source, so only
the termination's own loop holds it at the trip point. A first fix gave the
deck the nodesets of the zq bench's decks, the enable nets from the code
and every other net at 0.47 VDD. The operating point then still needed the
transient fallback at ss and -40 C.

The lane now runs the deck at tt first, at the same code, with a
``wrnodev`` after its operating point (``bench.tt_state``). That state,
scaled by the corner's supply over 0.70 V, gives the nodesets of the run
at the lane's corner, with gmin and source stepping off. At ss and -40 C
and code 23 the operating point then comes from plain Newton iterations
in under a second, and at tt the figures are those of the deck without
nodesets to five digits (trip point 0.3320 V, Rin 40.025 Ohm, A1 0.3292).

With fe_rin mended, the lane bench stopped at ss and -40 C in the model's
idle deck (the DQ front end and VREF with EN low), with trouble at node
rx_dq, although the model bench had passed there before the front-end
cells' enable buffers were tapered. Its enable-net nodesets alone no
longer lead to an operating point. The idle deck now starts from its own
tt state in the same way, and gives 22.2 uA at tt, 145 uA at ss, 1.03 uA
at ff and 0.50 uA at ss and -40 C.
