.. ===========================================================================
.. ci_bench_pools.rst    Delay benches on one worker in a sign-off run
.. ===========================================================================

Delay benches on one worker
===========================

Each command bench sizes its pool of ngspice workers from the cores that
no ngspice run holds when it starts. In a whole sign-off run the lane,
sampler and zq benches start first and take every core, and the three delay
benches, which start five to eight minutes later, each got one worker.
Their 33 decks (four capture decks and their reruns, four sweep parts, the
chain and 20 mismatch seeds) then ran one after another. In the CI run on
9732727 the delay bench at tt had used 54 of its 60 minutes with 20 seeds
still to run, while only three ngspice runs were left on the 8 cores. The
run was stopped there, because the bench would have passed its time-out.

The delay line of that commit also reran all four capture decks at tt with
the data placed midway, against about half of them before, so the bench
grew at the same time.

Fix: a pool takes at least three workers (``LEAST_WORKERS`` in
``lonar/bench.py``) however busy the machine is when the bench starts. The
machine is then oversubscribed for a while, and the benches that start last
no longer sit on one core to the end.

The floor of three workers was taken out when every simulator came to hold
a core slot (see the note on more simulators than cores), since a pool now
only sizes its threads and the slots bound the machine.
