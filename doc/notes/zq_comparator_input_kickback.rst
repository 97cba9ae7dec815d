.. ===========================================================================
.. zq_comparator_input_kickback.rst    Input pair kickback and source impedance
.. ===========================================================================

Input pair kickback and source impedance
========================================

In the first cut the input gates were tied directly to INP and INN. The
offset search in ``benches/zq_comparator.sp`` at tt, with mismatch off, INP
behind 20 Ohm (the ZQ node) and INN behind 1 Ohm, gave +1.39 mV. On the tap
(100 kOhm Thevenin, 10 pF), INN stepped down by 0.27 mV between the CK edge
and the decision.

When CK rises, the tail falls by about 0.6 V and the pair draws a few fC from
its gates. That current flows through the 20 Ohm behind INP during the
integration and lowers INP, while the stiff INN does not move. On the tap the
same charge comes from the decoupling capacitor.

Each gate now has 2 kOhm in series and 1 pF to VSS, so the kick charge comes
from the local capacitor on both sides alike. With this filter the systematic
offset fell to 0.85 mV, and the rest came from the latch (see the latch
loading note). In the same cut the step on INN before the decision fell from
0.27 mV to 3 uV at tt.
