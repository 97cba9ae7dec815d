.. ===========================================================================
.. wake_deck_breakpoints.rst    Idle exit deck held at 0.3 ps steps
.. ===========================================================================

Idle exit deck held at 0.3 ps steps
===================================

The first idle exit deck of the model bench drove the strobe pads through
40 Ohm from EMFs shaped by the line, as the GCK wake-up deck before it had
done. Each EMF was written as a PWL with a point every 2 ps. At tt and
10 Gb/s the 7.2 ns deck (strobe legs, strobe_amp, preamble_gate, the
reference divider, one delay line with its two dividers and the sampler
pair as the clock load) took 385 CPU seconds for 16210 time points, a
median step of 0.3 ps. ngspice cuts its step at every PWL breakpoint, so
the step stayed far below the 1.5 ps limit even while the strobe was
static. The GCK wake-up deck had shown the same, with 3163 points in
1.4 ns.

Writing the EMFs with the fewest points that keep them within 0.2 mV still
left about 870 points a source, most of them on the line's ringing after
each edge, and the run was no faster.

Fix: the deck drives the pads from tx_driver through the strobe line, as
the clock phase deck and the lane do, with two PWL points a source edge.
The deck then keeps the 1.5 ps limit (4271 points for 6.2 ns) and took
168 CPU seconds at tt. The pad swing is also the line's own, where the
EMF behind 40 Ohm had given swings 20% larger
(doc/notes/model_clock_phase_settling.rst).
