.. ===========================================================================
.. delay_line_operating_point.rst    Line operating point without stepping
.. ===========================================================================

Delay line operating point without gmin stepping
================================================

With gmin and source stepping switched off (``gminsteps=0 srcsteps=0``), a
deck of the delay line alone at code 0 failed its operating point at tt. The
log showed singular-matrix warnings at the internal drain node of the coarse
stages' MOS capacitors (``xstage6.ncn#di``), and ngspice ended in
"Transient op failed, timestep too small". The nodesets of the sweep deck
were in place.

Cause: two things left the matrix without a DC path. A fine load unit whose
pass gate is off has its gate-load node (LOAD) connected to nothing but two
gates and two off switches, so its voltage was undefined. The sweep deck's
nodesets also left out the unit loads, the stack nodes of the NOR decode and
of the tap and group tristates, and the node after the last stage (TAPEND),
so Newton started those nodes at 0 V, far from their state, and the MOS
capacitors, whose drain, source and bulk all sit on one rail, gave the
singular pivots on the way.

Fix: every unit now has a 1-fin NMOS that holds LOAD at VSS while the unit is
off, so no node of the cell floats at any code. ``lonar.delay.nodesets``
gives every named node of the cell its DC state with CK_IN low, stack nodes
and unit loads included. A deck of the line alone then reaches its
operating point in 0.13 s of CPU with stepping off at tt, at codes 0, 7, 8,
23, 48 to 63, 100, 112 to 127 and the other codes of those batches.

This fix is not complete. At ss (0.665 V, 105 C) the same deck still fails
at every code tried (0, 5, 37, 64, 96, 127), with the singular pivot at the
internal drain of a coarse stage's NMOS capacitor (``xstage6.ncn#di``),
whose gate is high and whose drain, source and bulk sit on VSS. Three
changes were tried on the 16-code deck and on the one-code deck at ss, and
none converged: the coarse capacitors written with the gate on the opposite
rail and drain and source on the stage's middle node, the capacitors
written as an inverter into a node of its own, and ``itl1=1000``. The delay
bench therefore lets its decks use ngspice's stepping for the operating
point and does not check the codes with stepping off.

A deck that also holds the samplers and dividers needs nodesets for those
cells as well. Without them the chain deck fell back to gmin stepping (3 s
at tt). With the node voltages of a solved run as nodesets, the whole
strobe-chain deck reached its operating point in 0.2 s without stepping, so
the delay bench starts each mismatch seed from the state of the run without
mismatch.

At ff (0.735 V, -40 C) the strobe-chain deck without mismatch found no
operating point at all in the delay bench run under signoff: gmin stepping,
source stepping and the transient operating point failed, with the last
trouble at the EN net. That run was stopped, and the chain has no figures
at ff.
