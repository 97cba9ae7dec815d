.. ===========================================================================
.. lane_time_step.rst    Time step of the lane's sending run
.. ===========================================================================

Time step of the lane's sending run
===================================

The PRBS run of the lane took about 27.5 of the lane bench's 36 CPU minutes
a corner, and three of them were most of the CI run's 233.9 CPU minutes
against the 200 aimed at. ngspice held the 1 ps step limit at nearly every
point (20749 points for 19.7 ns), as the delay bench had shown for its own
decks (doc/notes/delay_bench_cpu.rst), so the run's cost follows the step.

1. Runs
-------

The lane's PRBS deck at the codes of the CI run on 02c8151 was run on its
own, one ngspice process each, under each setting, and the lane's own code
measured each run's waves. The following table gives the runs at tt, where
the phase is the rising sampler's median sampling instant from the bit
centre.

==============================  =========  ===========  ==========  ==========
Setting                         CPU (min)  Eye (mV)     Width (UI)  Phase (ps)
==============================  =========  ===========  ==========  ==========
1 ps, trapezoidal               27.53      622.037      0.8864      -0.170
1.5 ps, trapezoidal             21.19      621.938      0.8867      0.040
2 ps, gear                      16.68      620.169      0.8909      1.158
==============================  =========  ===========  ==========  ==========

The 1 ps run gave every figure of the CI record to the last digit. Two
runs at 2 ps with the trapezoidal rule, one with xmu 0.4, stopped at
15.6 ns on a time step too small, at the branch of the ZQ clock's ideal
source.

With each static control (ZQ code, delay code, EN, ZQ_EN and ZQ_CK) driven
through 200 Ohm instead of an ideal source, the 2 ps trapezoidal run went
through at tt, ss and ff (15.3, 14.2 and 16.2 CPU minutes). The following
table gives the ff runs with those drivers against the CI record.

==============================  =========  ===========  ==========  ==========
Setting at ff                   CPU (min)  Eye (mV)     Width (UI)  Phase (ps)
==============================  =========  ===========  ==========  ==========
1 ps, ideal sources (CI)        --         682.730      0.8903      -0.272
1 ps, 200 Ohm drivers           32.45      682.730      0.8903      1.727
1.5 ps, 200 Ohm drivers         23.66      682.727      0.8907      2.106
2 ps, 200 Ohm drivers           16.19      682.732      0.8911      2.678
==============================  =========  ===========  ==========  ==========

The step moved the ff phase by 0.38 ps at 1.5 ps and 0.95 ps at 2 ps, but
the drivers alone moved it by 2.0 ps while the eye stayed within 0.01%. The
model's clock phase deck at ff, code 49, gave the same pad-to-CK phase
within 0.002 ps with 200 Ohm on the delay code, on EN or on the ZQ code, so
the shift is not in the strobe chain, and it was not traced further. The
drivers were not kept. With 200 Ohm on ZQ_EN and ZQ_CK only, the 2 ps run
at ss stopped at 15.6 ns on the branch of EN's ideal source, and the same
runs at tt and ff were stopped unfinished. A relative tolerance of 1e-2
with all the drivers at 2 ps, tt, moved no figure by more than 0.02 ps or
0.002 mV and saved 6.7% of the CPU time.

2. What was kept
----------------

The sending run steps at 1.5 ps with a relative tolerance of 1e-2 and the
ideal control sources that the CI record used. A run that ngspice stops on
a time step too small is run again at 1 ps, and the lane prints the step it
used as ``max_step_ps``. The model's clock phase and GCK wake-up decks take
the same 1.5 ps, so the model's sampling instant carries the same
integration error as the lane it is held to. The run sends one word fewer
(159 bits after the preamble), which still leaves at least 128 compared
bits after the lead words and the lane's latency.

The whole lane bench at tt with these settings (``make lane``,
``runs/lane_tt.log``, with ``make op`` running beside it) compared 136 bits
without error, gave a 621.9 mV eye, 0.887 UI and margins of 44.2 and
44.3 ps, a model agreement of 1.37%, and took 27.6 CPU minutes against
36.2 in the CI run on 02c8151. The ss and ff corners at 1.5 ps with ideal
sources were first run in CI.
