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

The MOS capacitors of the coarse stages went from 9 to 5 and 4 fins in
that sizing. The line before it reached this deck's operating point at
every corner in earlier CI runs.
The cause is not traced and no fix is built yet. The deck's own nodesets
for the line and the loads' DC state used by the sweep and chain decks
(``LOAD_STATE`` in ``lonar/delay.py``) are the first things to try.
