.. ===========================================================================
.. sampler_bench_operating_point.rst    Sampler bench operating points on gmin
.. ===========================================================================

Sampler bench operating points fell back on gmin stepping
=========================================================

The first threshold search with fe_gain driving IN took 12 s a seed at tt,
against about 4 s before fe_gain gained its second and third stages. Every
transient of the search started with dynamic gmin stepping. An earlier
attempt had named fe_gain's inner nodes in the deck's nodesets, and that
deck stopped with a nodeset syntax error once the cell's nodes were
renamed.

The cause is that a chain of self-biased high-gain stages has no good
starting point at zero volts, and a deck cannot know the inner node names
of a cell that is still changing.

The bench script now writes a nodeset for every inner node of fe_gain and
vref_replica into the run's ``params.inc``, from the cell text it was
given. Header nodes (``hd``) start at VDD, footer nodes (``ft``) and the
inverted enable at ground, and every other inner node at the trip point.
The search then took about 5 s a seed at tt. The first operating point of
each run still falls back on gmin stepping once, and so does every
operating point of the two full-swing aperture searches, which start
fe_gain at its output limits, away from those nodesets. The decks keep
their own nodesets for the sampler, clock and divider nodes.
