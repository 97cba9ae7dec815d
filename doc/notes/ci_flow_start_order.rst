.. ===========================================================================
.. ci_flow_start_order.rst    The flow bench started late in CI
.. ===========================================================================

The flow bench started late in CI
=================================

In a whole CI run on a clean clone of ecb51a8 the flow bench started 27
minutes into the run, after the lanes, the zq benches and the sampler
benches, and the CI run of that commit when it landed took 4609 s. signoff starts the runs of its benches
in the order of the specification's rows, and the flow's rows come last.
It holds each bench to one of its -j slots, eight on this machine, so the
flow waited for seven earlier benches to end. The flow bench already asked
for its core slots (lonar/cores.py) at the highest priority, but its
process did not exist until signoff started it.

``make test`` now runs ``signoff run signoff/lonar.toml -j 24``, so that every
bench of the run starts at once and waits in the core slots. The slots hold
every simulator and every flow step to the machine's cores, the flow first
and the lanes next, as before. The whole CI run on 6d6b847 started the flow
with the run and ended the spec stage in 1519 s.

In that run the reset bench, a few CPU seconds of Icarus at the lowest
priority, waited more than the 10 minutes that its time-out allowed, and
the spec check failed with no figure for reset_unknown. A bench's time-out
now counts its wait for core slots as well as its run, so every bench
except the lane, which keeps 90, allows 60 minutes.
