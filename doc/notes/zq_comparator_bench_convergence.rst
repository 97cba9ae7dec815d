.. ===========================================================================
.. zq_comparator_bench_convergence.rst    Operating-point failures in the bench
.. ===========================================================================

Operating-point failures in the bench
=====================================

At ss, the operating point of ``benches/zq_comparator.sp`` settled on the
metastable point of the symmetric SR latch even with a ``.nodeset``. The
leakage read 6.9 uA instead of 3.8 nA, and OUT was already switching at the
first CK edge, which gave a negative decision time. Every transient now starts
from an ``.ic`` on the latch nodes, and leakage is taken from a short
transient with CK low, whose initial point is the DC solution with the latch
held.

At ff, several offset trials of seed 18 failed at the transient operating
point (every node NaN, singular matrix at a NOR transistor). The bisection
then read stale results and reported 4.5 mV for that seed. A 1 TOhm
``rshunt`` on every node removed those failures (seed 18 then gives
0.02 mV). With the final sizing, seed 2 at ff failed in the same way
(3.0 mV reported, 0.90 mV once it ran), and the first stop-time check missed
it because the failed run left an empty plot. The offset search now runs
with a 10 GOhm shunt, each trial checks the length and the last time point
of its plot, and any failure withholds the summary figures.
