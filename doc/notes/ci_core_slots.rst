.. ===========================================================================
.. ci_core_slots.rst    More simulators than cores in a sign-off run
.. ===========================================================================

More simulators than cores in a sign-off run
============================================

signoff starts up to eight benches together, and each bench sized its own
pool of ngspice workers, at least three (see the note on delay benches on
one worker). The lane nests its characterisation's pools inside its own.
In the CI run on 412caae the load average stood at 15 to 18 on 8 cores for
most of the spec stage (``runs/ci_run_412caae.log``). Each lane's PRBS
transient, the longest single run, then had about half a core: the lane at
tt took 1015 s, 794 s of it in that transient, where ``make lane`` on an
idle machine took 563 s for the whole bench.

Fix: every ngspice and Icarus process takes one of the machine's core
slots for as long as it runs (``lonar/cores.py``). A slot is an advisory
lock on one of N files, N the cores that the process may run on, so the
kernel frees it when its holder dies. Waiters queue as ticket files named
by priority, by the start of their process and by arrival, and only the
first N live tickets of the best priority waiting may take a free slot. The lane bench asks at the first
priority for every run, so its characterisation, its training and its
PRBS transient go ahead of the others. The delay bench's capture decks ask
at the second priority, and the rest at the third. A bench's pool now only
sizes its threads, one a slot, and the threads wait in the queue. The
slots are shared by every process that runs on the same set of cores, so
the four planted faults, which run at once in copies of the tree, share
them too. Runs pinned to other cores (taskset) keep slots of their own.

Each bench prints ``wall_minutes`` and ``core_wait_minutes`` beside
``cpu_minutes``, and ``.ci/run`` prints every bench's start, wall time,
CPU minutes and queued minutes after the sign-off run
(``python3 -m lonar.ci_times``).

A hundred threads waiting on eight busy slots cost about 9% of one core in
polling, and a hundred 0.5 s jobs drained through eight slots in 6.7 s
against 6.25 s for ideal hand-over (one run on two otherwise idle cores).

In the first CI run with the slots (on 6a51def), waiters of one priority
queued by the time they asked. The zq bench, which asks in several stages,
queued behind the delay benches' runs at each stage and ended 945 s after
it started for 2.4 CPU minutes, and since signoff runs at most eight
benches at once, the logic bench started only at 774 s. Waiters of one
priority now queue by the start of their bench's process first.

The same run showed that signoff runs only the benches that a row reads,
so the sampler timing bench did not run. Its demux slack and framing are
now rows of the project's own in ``signoff/lonar.toml`` (demux_slack,
framing_mismatches), with the aperture as a stretch row.
