.. ===========================================================================
.. delay_capture_ff_operating_point.rst    Capture deck at ff without a start
.. ===========================================================================

Capture deck at ff, code 0
==========================

In the CI run on 73b07a3 (``runs/ci_run_73b07a3.log``) the delay bench at
ff stopped on its capture deck at code 0, the lane top's strobe path with
the line at code 0 started from its stale state. ngspice found no
operating point: dynamic and true gmin stepping and source stepping all
failed, with singular matrices at the internal drain nodes of the coarse
stages' MOS capacitors (``xrx.xdelay.xstage3.ncn``, ``xstage5.ncn``) and
at two fe_term legs, and the transient stopped at node ``en``. The decks at
codes 63, 97 and 127 and the same bench at tt and ss ran, so the delay
line with the tracked sizing of the note on fine-step tracking fails the
spec check at ff with an error, and CI fails.

The same deck with its analysis cut to an operating point converged by
dynamic gmin stepping, and a short transient converged once the samplers'
initial conditions were left out (by source stepping) or all of them (by
dynamic gmin stepping). The samplers' held state from the stale-state
table conflicted with the transient's operating point there.

Fix: the capture distance deck holds only the demuxes and their outputs
as initial conditions and leaves the samplers' nodes to the operating
point. At ff and code 0 the deck then reached its operating point and ran
(``python3 -m lonar.capture distance --corner ff --code 0``). No whole CI
run has been made with this change yet.
