.. ===========================================================================
.. model_fe_operating_point.rst    Front-end deck with no operating point
.. ===========================================================================

Front-end deck with no operating point
======================================

The first front-end deck of the model bench kept both samplers on the
sampler input, with their clock nets left open, and drove the pad from a
40 Ohm source resting at the trip point. At tt the operating point failed
after dynamic gmin, true gmin and source stepping ("trouble with node ck"),
with and without the KLU solver, after about 80 s.

The falling-edge sampler takes CKB on its CK port. With CK held low, CKB is
high and that StrongARM is left evaluating with IN equal to VREF, which has
no stable operating point. The same deck without the samplers converged in
0.3 s, and with both clocks held low in 1.6 s.

The front-end and VREF decks now carry the samplers' input and reference
devices (16 fins each, as in the sampler) in place of whole samplers. This
also halves the transient, which took 61 s at tt with the samplers and 25 s
without them for the same 32-bit pattern.

A first form of that load put each device's drain on a node held up by a
one-fin PMOS. At ff the operating point failed again ("trouble with node
load_in_r"), because that drain is a high-gain node near mid-rail. Each load
device now has its drain on VDD and its source on VSS.
