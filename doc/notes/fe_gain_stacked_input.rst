.. ===========================================================================
.. fe_gain_stacked_input.rst    Stacked fe_gain input and the idle operating point
.. ===========================================================================

Stacked fe_gain input and the idle operating point
==================================================

fe_gain's first-stage input devices were made series stacks of two 60-fin
devices, so that the strobe legs' offset and with it the strobe chain's
duty-cycle error would fall (attempt 3 of doc/notes/strobe_duty_cycle.rst).
zq_replica's copy of fe_gain was changed to match. On that tree the zq and
sampler benches at tt passed, and the CI run gave a duty-cycle error of
3.75 ps at ss, but the model bench at ff stopped. Its GCK wake-up deck
starts with EN low and finds the idle operating point of the strobe path,
and ngspice reported "Transient op failed, timestep too small" with the
trouble at node en. The same deck with the unchanged fe_gain converged,
and with the stacked cell it failed at the previous 1 ps step as well, so
the step was not the cause.

Cause: with EN low at ff and -40 C every device of the strobe legs is off,
and each stack adds two nodes (sp1, sn1) that hang between off devices on
femtoamperes, as the deck's comments already say of most idle nodes. The
zq bench's node runs showed the same kind of trouble before their nodesets
knew the new nodes: each took about 150 s instead of 2 s.

An operating point of fe_gain alone at ff with EN low and its input held at
VSS gave sp1 = 68 mV and sn1 = 0.1 mV, and with EN high sp1 = 0.66 V and
sn1 = 57 mV. Nodesets at those idle values for both strobe legs did not
bring the GCK deck's operating point back, and ngspice then named internal
nodes of fe_term and of the preamble gate as singular.

Not fixed. The stacked cell was taken back, and the tree keeps the 30-fin
input devices. Taking the stack again needs an idle operating point for the
model's wake-up decks at ff, for example by holding the stack nodes at a
rail with EN low or by giving the idle deck the state of a power-up
transient.
