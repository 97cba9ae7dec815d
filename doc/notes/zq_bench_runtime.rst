.. ===========================================================================
.. zq_bench_runtime.rst    First ZQ bench over its CPU budget
.. ===========================================================================

First ZQ bench over its CPU budget
==================================

The first complete zq bench took 5.0 CPU minutes at tt, against the four
minutes per corner of LONAR architecture, section 7. Two kinds of transient
set the cost. The comparator offset of one seed took 10.8 s (nine trials of
1.6 ns at a 1 ps step), and a comparator decision with the replica in the
deck took 3.9 s, because the replica's devices are evaluated at every time
step although they do not move.

The offset bisection now covers +-3 mV in eight steps (23 uV, about 0.03%
of R), the CK edge comes 50 ps after the start and each trial runs 1.4 ns,
which leaves about 0.4 ns after the slowest decision seen at ss. The
nominal search takes its decisions from the code table, and only the
boundary case runs the comparator with the replica. The bench then took
3.2 CPU minutes at tt.

The DC sweeps that later made the node and Rin decks converge (see the note
on the ZQ bench operating points) brought ff to 4.0 CPU minutes. A seed's
node deck now starts from the nominal state at its code without a sweep,
and the last runs took 2.96 minutes at tt and 2.86 at ss under signoff and
4.02 at ff by hand.
