.. ===========================================================================
.. sampler_demux_cold_start.rst    Slack deck start at ss and -40 C
.. ===========================================================================

Slack deck found no operating point at ss and -40 C
===================================================

At ss and -40 C (ss_cold) the sampler bench stopped in the slack deck,
``benches/sampler_demux.sp``. The deck found its first operating point and
its 121-point sweep of the drive levels, each first point on dynamic gmin
stepping as at every corner. After ``alterparam`` and ``reset`` to the new
levels, the transient's operating point failed plain Newton iterations,
dynamic and true gmin stepping, source stepping and the transient
operating point, and the recorded run left NaN at every node. Every measure
then failed. The levels had moved the drive by only 2.4 mV from the point
that had converged.

The same deck with a 10 GOhm ``rshunt`` on every node converged at ss_cold,
again by gmin stepping, and gave 93.21 ps of setup and 102.85 ps of hold
slack on the falling chain with no wrong bit. The failure is therefore in
the simulator's start, not in the divider or the demux, but a shunt only
changes the path that stepping takes, so it was not kept.

Two other starts were tried. A transient with ``uic`` from the DC
state gave 6 wrong bits at tt, because the BSIM-CMG charges are not set from
``.ic`` under ``uic``. fe_gain's enable net jumped to 0.69 V at the first
step and its headers took about 800 ps to recover. Holding only the nodes
that do not see the data, with fe_gain and both samplers solved afresh,
reproduced the old figures at tt but failed at ss_cold with a singular
matrix at a demux device.

The deck now runs twice. The first run finds the levels as before, writes
the DC state at the end of its sweep with ``wrnodev`` and stops. The second
run holds every node at that state through its operating point (``.ic``
without ``uic``) with gmin and source stepping off, and the transient
releases them. Both samplers are held at the deck's own known state
instead, because at the sweep's end the falling sampler kept a high
decision on leakage alone (out_in at 0.29 V at tt with its input device
off). IN starts from the sweep's end and settles within 100 ps, long before
the first measured bit.

At tt and ss the falling chain's slack is the same to 0.001 ps as with the
old start. At ff its 20 mV figures moved by about 0.1 ps (setup 96.01 to
95.92 ps, hold 101.96 to 102.06 ps), and its full-swing figures did not
move. At tt a start with the falling sampler holding a high bit 0 had moved
the same figures by 0.07 ps, so the first measured bits keep a trace of the
start of this size. The bench took 4.08, 3.51 and 4.83 CPU minutes at tt, ss
and ff, against 4.17, 3.96 and 4.22 before. At ss_cold the held operating
point converged without stepping, and the bench gives 93.21 ps of worst
setup slack and no wrong bit.
