.. ===========================================================================
.. delay_fine_tracking.rst    Fine step against coarse step over corners
.. ===========================================================================

1. MOS capacitors switched at source and drain
==============================================

The first fine stage loaded its middle node with NMOS and PMOS capacitors
whose source and drain were driven from the code. At the typical corner the
steps were even, but the fine step barely moved with corner (2.25 ps at ss,
1.99 ps at ff) while the coarse step went from 21.0 ps to 13.0 ps. The fine
section then spanned less than a coarse step at ss and more than one at ff,
so no sizing met the 3 ps step at ss and monotonicity at ff together. The
cause is that the switched capacitance is the inversion charge of the
capacitor, which shrinks with the higher threshold at ss and grows at ff.
The fix was a pass gate into a gate load, whose node swings rail to rail.
The run was the sweep deck cut to nine codes, at ss and ff.

2. One node per binary weight
=============================

With one pass gate and load per code bit (weights 1, 2 and 4 as 1, 2 and 4
fingers on one load node) the steps at tt read 2.24, 1.95, 2.49 and 1.34 ps
for codes 1 to 4. The wire capacitor that every internal net carries is the
same on each load node, so it is a larger share of the weight-1 load. The
fix gives each unit its own node, so that bit 2 switches four identical
units and the wire load scales with weight. The run was the sweep deck cut
to twelve codes, at tt.

3. Fine loads on one node of the stage
======================================

With all units on the middle node of the fine stage, which the NMOS
discharges on a rising input, seven fine steps were 0.87 of a coarse step at
ss and 1.04 at ff, so the line was not monotonic at ff once the step fitted
at ss. With all units on the output node, which the PMOS charges, the error
went the other way (0.89 at ss, 0.79 at ff). A coarse stage passes the edge
through both devices. The fix puts one unit on each node for every step,
which gave 0.91 at ss and 0.85 at ff with the boundary step near 2 ps at
both. The loads on the output node slow the edge into the next stage, so a
plain buffer now follows the fine stage and drives TAP0. Without it, the
step from code 15 to 16 differed from the step from 7 to 8 by 5 ps at ss.
The runs were the sweep deck cut to six codes, at ss and ff.
