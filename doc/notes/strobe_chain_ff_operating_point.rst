.. ===========================================================================
.. strobe_chain_ff_operating_point.rst    Chain operating point fails at ff
.. ===========================================================================

Strobe chain operating point at ff
==================================

At ff (0.735 V, -40 C) the chain deck of the delay bench (pads through
40 Ohm, fe_term and fe_gain on each leg, strobe_amp, preamble_gate and the
delay line with its sampler and divider load) gave no operating point.
Dynamic gmin, true gmin and source stepping all failed ("trouble with node
en"), after about 320 s for the deck with EN high. The tt and ss decks
converged. Under signoff the ff run of the bench therefore printed no
figure, and delay_range_ff failed with it.

The first Newton iteration from 0 V already gave NaN on every node, so no
stepping schedule could recover. Nodesets on the enable nets of fe_term,
fe_gain and strobe_amp, by the rule of the front-end cells, with
``.options rshunt=1e12``, were not enough. The deck still failed in the
same way after about 240 s.

Fix: the bench first finds the chain's operating point at tt, where it
converges from 0 V in under a second, scales every node voltage by the
ratio of the supplies and gives the result to the corner's deck as
nodesets, with the enable nodesets and the shunt kept. The ff operating
point then converges in 0.2 s with EN high and with EN low. The nodesets
only choose the start of Newton's iterations, so the solution is that of
the ff corner.
