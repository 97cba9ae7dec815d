.. ===========================================================================
.. delay_bench_cpu.rst    Delay bench CPU time over its plan
.. ===========================================================================

Delay bench CPU time
====================

The delay bench took 11.9 to 12.7 CPU minutes per corner in the last whole
CI run, against the 4 minutes that LONAR architecture, section 7, plans.
Run at ss with each ngspice process timed on its own, the sweep took 9.8
minutes (four runs of 1.9 to 2.6), the 20 seed runs of the chain 4.3
(0.17 to 0.30 each), and the chain without mismatch with the three
operating points 0.7. Nearly all of each run is device
evaluation: a chain run spends 12.3 of its 13.7 s loading the matrix, at
about 3.3 Newton iterations per time point, and no time point is rejected.
ngspice holds the largest time step except just after a source corner,
since the step is never cut for truncation error with these devices, and
``trtol`` has no effect.

1. Time step
------------

The line's delay depends on the step through the integration error, which
grows with the square of the step. At ss the sweep run of codes 96 to 127
gave the following delays.

==========  ==========  ============  =============  ==============
Step        Points      Code 96 (ps)  Code 127 (ps)  Largest step
==========  ==========  ============  =============  ==============
1 ps        10106       346.95        428.21         2.88 ps
2 ps        5337        347.59        429.00         2.92 ps
3 ps, gear  3842        351.45        433.75         3.40 ps
4 ps        3094        349.98        431.96         3.28 ps
==========  ==========  ============  =============  ==============

A step above 2 ps moves the delays by more than 0.1 ps and the largest
step by up to 0.36 ps, so the sweep stays at 2 ps. The gear method is
worse than the trapezoidal rule at any step, and its order does not rise
above 2. In the chain the duty-cycle error at CLK moves by under 0.01 ps
up to a 4 ps step, but at CK it moves by 0.09 ps at 3 ps and 0.19 ps at
4 ps (seed 15), and by up to 0.17 ps over the 20 seeds at 3 ps, for
about a tenth less CPU. The chain also stays at 2 ps.

2. Code changes
---------------

A code change needs two strobe periods before the delay settles. At ss
the first three edges after a change from code 3 to code 4 take 108.40,
108.31 and 108.14 ps, and after a change from code 7 to code 8 118.29,
118.33 and 118.46 ps. The stepped sweep measures the first edge after each
change, which lies within 0.05 ps of the settled delay at code 4 and
0.13 ps below it at code 8. Moving the change from 150 ps to 100 ps ahead
of the measured edge, onto the source's falling edge, moved the fine codes
by up to 0.36 ps and the largest step at ss to 3.01 ps. Starting each part
one period ahead of its first measured edge moved code 0 by 0.44 ps. Both
were taken back. The change stays 150 ps ahead, and each part starts two
periods ahead, which leaves code 0 at its settled value.

3. What was kept
----------------

Each run takes a relative tolerance of 1e-2, which cuts the Newton
iterations by about a tenth and moved no figure by more than 0.01 ps. The
bound that spaces the tap changes is 120 ps + 2.9 ps per code, a sweep run
ends 60 ps after the bound of its last measured edge, and a seed run ends
25 ps after the CK fall of the run without mismatch. Run side by side with
the previous version at ss, one worker each, the bench fell from 14.9 to
13.2 CPU minutes, and every figure at tt, ss and ff stayed within 0.033 ps.
At ss_rc_low (``python3 -m lonar.delay --corner ss_rc_low``, two workers)
every figure stayed within 0.035 ps of the record of that time in
``runs/crossed_delay_ss_rc_low.log``, at 11.7 CPU minutes against 13.1.
That record has since been replaced by a run on the line sized for doubled
wires.

The chain decks hold the lane top's own loads and nothing else, so no load
was removed. The chain's duty-cycle error is measured on the second strobe
period, which sets the length of a seed run. Without mismatch at ss the
error at CK is 4.66, 2.59, 2.21 and 1.85 ps on the first four periods and
settles to 1.53 ps after eight, because the front end's header and footer
nodes take several periods to settle once the strobe starts.

Not fixed. The bench stays at 11 to 14 CPU minutes per corner. The sweep
needs at least 128 strobe periods of a deck of about 640 FinFETs (the line
with 340 and two samplers and two dividers with 294) at 2 ps, about
2.9 CPU seconds a period, so it cannot fall under about 6 CPU minutes
without a coarser step or a lighter load, and neither keeps the figures.
