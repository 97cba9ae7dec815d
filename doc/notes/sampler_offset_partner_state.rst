.. ===========================================================================
.. sampler_offset_partner_state.rst    Offset depended on the partner's state
.. ===========================================================================

Offset search depended on the falling sampler's operating point
===============================================================

The offset deck carries the falling sampler on the same IN, VREF and clocks,
as the lane does. With no nodeset on it, seed 1 at tt gave 4.5 mV. With the
falling sampler set to a held one it gave 6.3 mV, and with a held zero
6.9 mV (fe_gain as it stood at that run).

While CK is low the falling sampler is in its evaluation phase with both
inputs at nearly the same level, so the operating point could leave it at
its balanced, undecided point. When CK rises it precharges, and the charge
that its input pair drains put onto IN then differs from that of a sampler
that has decided.

The offset deck now sets the falling sampler to a held one by nodeset, a
state it can reach in the lane. The two held states differ by 0.6 mV, which
is small against the 20 mV limit, so the one state is kept rather than
running every seed twice.
