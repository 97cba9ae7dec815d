.. ===========================================================================
.. model_idle_operating_point.rst    Idle operating point lost under KLU
.. ===========================================================================

Idle operating point lost under KLU
===================================

The GCK wake-up deck of the model bench starts from the idle state, with EN
low and the strobe pads resting at the far-end levels. At tt the 10 Gb/s
deck converged, while the 5 Gb/s deck, whose only difference is a source
level 0.2 mV apart at t = 0, failed its operating point after gmin and
source stepping ("trouble with node en", singular matrix at the gate node
of fe_term's base leg). A first try had also loaded GCK with MOS gates whose
drain, source and bulk sat on one rail, which left a singular inner drain
node in the same deck.

The same deck converged in 1.3 s with the default sparse solver, so the
model decks no longer select KLU. The clock loads are now inverters of the
same fins with a wire load on their output, so no device has drain and
source on one node.

At ff the clock phase deck, which starts with EN high and the gate shut,
lost its operating point after gmin and source stepping, while the idle
decks converged. Starting it idle with the strobe already running did not
work either: at ss the preamble gate passed one GCK edge after GATE_EN rose
and then held GCK low for about 1.4 ns, so too few clock edges were left
to read. A third form, with EN rising inside a strobe preamble, gave two
GCK edges at tt and then no more while GCKB kept toggling. The deck is back
to its EN-high form, so the model bench runs at tt and ss and fails at ff.
This is not fixed.
