.. ===========================================================================
.. capture_deck_data_placement.rst    Capture deck data on the sampling edges
.. ===========================================================================

Capture deck data on the sampling edges
=======================================

The first capture decks of the delay bench drove the sampler input with
its data edge-aligned with the strobe at the far end, a 100 ps grid from
the first rising strobe edge. The pattern (a byte and its complement)
makes every demux output change at every word, but only while each
sampler takes a clean decision. Where CK and CKB land on the data grid
depends on the code and the corner. At ff and code 63 the CK rises fell
within 1.5 ps of data edges and the CKB rises within 5 ps, so the falling
sampler took the same decision on every edge, QF1 never changed after the
first whole word, and the bench stopped (``python3 -m lonar.delay --corner
ff``). The saved runs of that version put a sampling instant within 30 ps
of a data edge at seven of the twelve codes and corners, and within 3 ps at
five of them, with 0.1 ps at ff and code 63 the least.

Fix: each capture deck measures its CK and CKB rises and the distance from
every sampling instant to a data edge. Where that distance is under 30 ps,
the deck runs once more with each data edge midway between two successive
instants, so that bit k of the pattern is taken at instant k, and the
bench fails if the second run is still under 30 ps. The bench prints the
least distance as ``capture_data_margin_ps``. The demux output changes
follow the clocks, so at tt the second runs of codes 97 and 127 moved no
distance by more than 0.2 ps. The framing deck of the sampler bench places
its data the same way, from a short clock run ahead of the data run.
