.. ===========================================================================
.. capture_deck_stale_state.rst    Framing deck's demux outputs started high
.. ===========================================================================

Framing deck's demux outputs started high
=========================================

The first framing deck of the sampler bench gave the stale state of the
samplers and demuxes (every latch holding 0, with the gate shut, CK low and
the sampler input below VREF) as ``.nodeset`` lines. At tt the operating
point fell back to gmin stepping, with singular-matrix warnings at divider,
delay-line and demux nodes, and it settled with all eight demux outputs
high. The gearbox's first capture would then have held ones where the
model's framing reads stale bits as 0 (DQ is low through the postamble of
an earlier read), so the bench stopped on its check that every output is
low before the opening.

Fix: the capture and framing decks give the stale state as ``.ic`` lines
without ``uic``. ngspice holds those nodes at their values while it solves
the operating point and releases them when the transient starts, and the
latches keep the state until the clocks run. The gate, the dividers and the
delay line keep their ``.nodeset`` lines. The framing deck at tt then
started with every output low and framed the three words exactly as the
model does (``python3 -m lonar.capture framing --corner tt``).
