.. ===========================================================================
.. delay_bench_cost.rst    Delay bench CPU time and its capture decks
.. ===========================================================================

Delay bench CPU time and its capture decks
==========================================

The delay bench runs four capture decks, four sweep parts and 22 runs of
the strobe chain at each corner. In the last whole CI run
(``runs/signoff_ci.log``) it took 21.1, 17.9 and 20.7 CPU minutes at tt, ss
and ff, with 15 to 18 simulator processes on 8 cores, against a budget of
15 minutes a corner. Each capture deck then ran
twice at most codes, once with the data edge-aligned at the far end and
once more with the data placed midway between the sampling instants of
the first run.

1. Cost by deck
---------------

The bench of 78dd7d1 was run by hand at each corner on four cores
(``taskset -c 0-3``, ``LONAR_WORKERS=4``, ``python3 -m lonar.delay --corner
<corner> --folder build/delay_cost/base_<corner>``, ``base2_tt`` at tt),
while other work ran on the other four cores. Each ngspice process was
timed on its own by ``/usr/bin/time`` through a wrapper first on the path.
The following table gives the CPU seconds by deck.

============================================  ========  ========  ========
Decks (count at tt, ss, ff)                   tt        ss        ff
============================================  ========  ========  ========
Capture, first run (4, 4, 4)                  494.8     521.5     564.2
Capture, data placed (4, 3, 3)                513.1     339.1     419.3
Sweep parts (4)                               194.4     177.5     225.8
Chain, 20 seeds                               119.2     107.8     113.4
Chain without mismatch, start states, idle    23.0      25.8      24.7
Bench, ``cpu_minutes``                        22.48     19.62     22.54
============================================  ========  ========  ========

An earlier run at tt on the same cores (``build/delay_cost/base_tt``), with
the rest of the machine idle, took 20.72 CPU minutes and 5.3 minutes of
wall time. So the bench was well
over 15 CPU minutes without the crowding of CI, and the capture decks made
three quarters of it. A capture deck at code 0 at tt spent 22 s on its
operating point, which ngspice found by dynamic gmin stepping, and 19 s on
the wake-up wait up to GATE_EN (decks stopped at 10 ps and at 1.8 ns).

2. One capture deck a code
--------------------------

Each code now runs one whole capture deck, with its data placed before the
run. A clock run gives the first sampling instants: it is the capture deck
at the code without the two demuxes and with the data held low, and it
stops once CKB has risen twice after the opening (CKF4 high with CKF2 low).
The demuxes load only the dividers' outputs. The clock run with them gave
the same first four instants to 0.001 ps at code 0 at tt. The later
instants are carried on at the strobe period from the last measured rise
of each side. On the saved first runs of the old bench, this put every data
edge within 0.8 ps of midway between the measured instants at all three
corners, and the least distance to a data edge, set by the first gap from
CK to CKB, came from the measured pairs themselves.

The data runs edge-aligned where the predicted instants keep 30 ps from the
far-end strobe grid, and midway between them otherwise. The whole deck then
checks the choice on its own instants, so that each code takes the data
that the old bench gave it.

* An aligned deck under 30 ps runs once more with the edges midway between
  its instants, as before.
* A placed deck whose instants keep 30 ps from the aligned grid runs once
  more with the data aligned.
* A placed deck runs once more with the edges midway between its own
  instants if an edge lies more than 1 ps from that midway, or the margin
  falls more than 0.1 ps below that of exact placement.

In the runs of section 4 every code at every corner took one whole deck.
Codes 0, 63 and 97 were placed and code 127 was aligned at ss and ff, as in
the CI record.

The first capture job also runs the deck at code 0 for one step and writes
its node voltages (``capture_idle/idle.ic``). Every capture deck of the
corner takes them as nodesets, with the line's own nodes from
``lonar.delay.nodesets`` at its code. Its operating point then takes a few
Newton steps (0.2 s against 15 to 22 s) and gives the same node voltages to
35 uV. The bench prints ``cpu_minutes``, ``wall_minutes`` and
``core_wait_minutes`` at the end.

3. What was tried and not kept
------------------------------

The following were tried on the capture decks and taken back.

* The whole deck and the clock run started from the state at the end of
  the wait (1.7 ns), to simulate the wait once. The strobe line still
  carries a changing current then, which an operating point with the node
  voltages held cannot keep, and a start with ``uic`` leaves the devices'
  internal drain nodes at 0 V, which ``.ic`` cannot reach. The first
  instants moved by 20 ps and by 0.3 ps.
* The clock run with a wait of 0.6 ns, or with EN high from the start. The
  first instant moved by 1.2 and 2.1 ps, because the front end is still
  settling when the gate opens.
* The line with its samplers and dividers alone, driven by the GCK and
  RST_DIV of one clock run at code 0. Its instants lay 0.2 to 0.8 ps off,
  and with a breakpoint at every recorded point it took 69 s a code.
* The whole deck stopped at its last measured RCK edge, which saves under
  0.4 ns a code. The data margin takes every instant to the end of the
  run, and at ss and code 127 the least distance lies at the 35th of
  36 instants.

No time step, tolerance, stop time of a figure's deck, seed or code was
changed, and the sweep and chain decks are those of 78dd7d1.

4. Cost after
-------------

The bench after the change was run at tt, ss and ff, one corner at a time,
in the same way (``build/delay_cost/v2_<corner>``). The following table
gives the CPU seconds by deck.

============================================  ========  ========  ========
Decks (count)                                 tt        ss        ff
============================================  ========  ========  ========
Idle state of the capture deck (1)            18.9      11.3      24.0
Clock runs (4)                                139.8     105.2     104.7
Capture, whole deck (4)                       493.2     416.5     504.5
Sweep parts (4)                               199.3     179.7     256.5
Chain, 20 seeds                               106.7     97.3      125.0
Chain without mismatch, start states, idle    21.0      23.6      24.8
Bench, ``cpu_minutes``                        16.39     13.97     17.40
Bench, ``wall_minutes``                       4.43      3.81      4.84
============================================  ========  ========  ========

The load that the other cores carry moves these figures by a tenth or more
between runs. The sweep parts, whose decks did not change, took 194 to
251 s at tt and 209 to 257 s at ff over five runs each. So both versions
were also run at the same time, the bench of 78dd7d1 on cores 0 and 1 and
this one on cores 2 and 3, two workers each
(``build/delay_cost/pair_old_<corner>`` and ``pair_new_<corner>``). The
following table gives their CPU minutes.

==============================  ========  ========  =======
Corner                          Before    After     Ratio
==============================  ========  ========  =======
ff                              22.09     16.83     0.76
tt                              26.79     18.91     0.71
==============================  ========  ========  =======

The whole capture decks, clock runs and idle state together took 10.9,
8.9 and 10.6 CPU minutes at tt, ss and ff in the runs of the first table,
against 16.8, 14.3 and 16.4 for the two capture runs of the old bench. The
run ``pair_new_tt`` is of the bench in its final form and printed every figure
of ``v2_tt`` to the last digit, as did ``pair_new_ff`` those of ``v2_ff``.

5. Figures
----------

The following table gives the summary figures of the CI record and of the
runs of section 4 side by side.

================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                            tt, CI       tt, after    ss, CI       ss, after    ff, CI       ff, after
================================  ===========  ===========  ===========  ===========  ===========  ===========
insertion_ps                      70.3278      70.3278      95.3939      95.3939      53.6988      53.6988
range_ps                          194.913      194.913      251.568      251.568      156.283      156.283
step_max_ps                       2.05249      2.05249      2.91537      2.91537      2.00463      2.00463
step_min_ps                       1.1881       1.1881       1.30142      1.30142      0.553687     0.553687
ckb_skew_worst_ps                 0.065035     0.065035     0.338034     0.338034     0.391893     0.391893
duty_error_nominal_ps             1.27372      1.27372      2.45509      2.45509      1.44831      1.44831
duty_error_first_period_ps        1.1521       1.1521       5.38879      5.38879      0.601602     0.601602
duty_error_worst_ps               2.94371      2.94371      5.69537      5.69537      2.50183      2.50183
strobe_amp_power_uw               23.1297      23.1297      26.5754      26.5754      26.3155      26.3155
strobe_amp_idle_current_na        53.4093      53.4093      529.814      529.814      3.25395      3.25395
clk_idle_v                        8.57393e-06  8.57393e-06  0.000127491  0.000127491  2.96103e-07  2.96103e-07
clkb_idle_v                       0.699992     0.699992     0.664925     0.664925     0.734999     0.734999
capture_rise_worst_ps             205.052      205.065      104.322      104.322      272.002      272.002
capture_qf_latest_ps              594.793      594.779      695.52       695.52       527.852      527.852
capture_data_margin_ps            44.4702      44.4838      39.5567      39.5567      41.1882      41.1871
================================  ===========  ===========  ===========  ===========  ===========  ===========

The largest differences over the figures by code and seed are given in the
following table.

================================  ========  ========  ========
Largest difference                tt        ss        ff
================================  ========  ========  ========
delay_code_N_ps, 128 codes        0.000     0.000     0.000
duty_error_seed_N_ps, 20 seeds    0.000     0.000     0.000
capture figures by code, 20       0.030     0.015     0.114
summary figures above             0.014     0.000     0.001
================================  ========  ========  ========

Every figure lies within 0.1 ps or 1 % of the CI record. The nearest to
its allowance is ``capture_qr_rck_fall_code_97_ps`` at ff (5.526 against
5.500 ps, a quarter of 0.1 ps), and the largest difference is 0.114 ps on
``capture_qr_rck_rise_code_63_ps`` at ff (350.25 against 350.36 ps). The
sweep and chain figures are unchanged to the printed digits, because their
decks did not change. The capture distances move with the data placement,
which now comes from the clock run's prediction instead of the first run's
measured instants (up to 0.7 ps apart at ff), and with the operating point
from nodesets.

6. Simulator settings
---------------------

Every deck of the bench is held at its largest time step at nearly every
point, so its cost follows the step and the circuit, and a looser Newton
tolerance can only save the iterations beyond the two that each point
needs. The saved decks of ``build/delay_cost/v2_tt`` were run again one
ngspice process a core on cores 0 to 3 (``build/delay2/<deck>_<setting>``),
with ``rusage all`` added, and their waves measured by the bench's own
code. The following table gives the runs, with the largest change of a
figure or sampling instant against the deck as it was.

========================  ==============================  ======  ==========  ============
Deck at tt                Setting                         Points  Newton      Largest
                                                                  iterations  change (ps)
========================  ==============================  ======  ==========  ============
Capture, code 0           as before (1.5 ps, defaults)    4378    13721       --
Capture, code 0           reltol 1e-2                     4375    12450       0.014
Capture, code 0           reltol 1e-2, vntol 1e-5         4375    12206       0.022
Capture, code 0           reltol 1e-2, vntol 1e-4,        4375    11940       0.020
                          abstol 1e-10
Capture, code 0           2 ps step                       3358    11062       0.204
Capture, code 0           output from 1.6 ns (tstart)     4378    13721       0
Clock run, code 0         2 ps step                       1389    3550        0.459
Clock run, code 0         3 ps step                       956     2521        1.401
Clock run, code 0         as before                       1834    4567        --
Sweep, codes 0 to 31      3 ps step                       3123    11852       0.999
Sweep, codes 0 to 31      vntol 1e-4, abstol 1e-10        4324    13919       0.035
Sweep, codes 0 to 31      as before (2 ps, reltol 1e-2)   4324    15249       --
Chain, seed 1             3 ps step                       196     716         0.123
Chain, seed 1             4 ps step                       153     591         0.376
Chain, seed 1             vntol 1e-4, abstol 1e-10        275     890         0.013
Chain, seed 1             bypass 1                        275     946         0
Chain, seed 1             as before (2 ps, reltol 1e-2)   275     946         --
========================  ==============================  ======  ==========  ============

A larger step moves the capture distances, the sampling instants, the
delays and the duty-cycle error by 0.12 to 1.4 ps, far beyond the 0.1 ps
allowed, so no step was changed. A later start of the output (``tstart``)
leaves the simulated points as they were, and ngspice gives no way to
take a larger step only over the wake-up wait. The clock run at 2 ps would
move every predicted instant by about 0.45 ps and with it the placed data,
which already accounts for the largest capture differences of section 5.

Every capture deck (idle state, clock runs and whole decks) now takes a
relative tolerance of 1e-2 on a deck-local ``.options`` line
(``DISTANCE_OPTIONS`` in ``lonar.capture``), as the sweep and chain decks
already did. The framing deck keeps its settings. The looser voltage and
current tolerances were also run in the whole bench at every corner, on
the capture, sweep and chain decks together (``build/delay2/runs/v3_<corner>``).
They moved ``delay_code_96_ps`` at ff by 0.096 ps and the capture distances
at ff by up to 0.113 ps (``capture_qr_rck_fall_code_63_ps``), for about a
twentieth of the iterations, so they were not kept. That run took 16.44,
17.44 and 17.97 CPU minutes at tt, ss and ff, against 16.39, 13.97 and
17.40 for the first attempt's runs of section 4, because the other cores
carried more load than before.

7. Cost and figures after the settings
--------------------------------------

The bench with the capture decks at a relative tolerance of 1e-2 was run at
tt and ss at the same time, tt on cores 0 and 1 and ss on cores 2 and 3,
two workers each (``LONAR_WORKERS=2 python3 -m lonar.delay --corner
<corner> --folder build/delay2/runs/v4_<corner>``). At ff it ran beside the
bench of section 4, taken from a copy of the work tree without this
change, that one on cores 0 and 1 and this one on cores 2 and 3, two
workers each (``build/delay2/runs/pair_old_ff`` and ``pair_new_ff``).
Other work ran on the other four cores throughout. The following table
gives the CPU seconds by deck.

============================================  ========  ========  ========  ==========
Decks (count at tt, ss, ff)                   tt        ss        ff        ff, before
============================================  ========  ========  ========  ==========
Idle state of the capture deck (1)            15.2      13.1      19.6      27.9
Clock runs (4)                                110.0     109.6     112.3     130.1
Capture, whole deck (4)                       377.9     359.5     480.7     524.8
Capture, data placed again (0, 0, 1)          --        --        124.8     --
Sweep parts (4)                               199.2     183.7     257.9     266.0
Chain, 20 seeds                               98.2      105.4     111.1     114.7
Chain without mismatch, start states, idle    21.4      24.7      25.1      26.0
Bench, ``cpu_minutes``                        13.76     13.33     18.93     18.22
Bench, ``wall_minutes``                       7.12      6.94      9.78      9.40
============================================  ========  ========  ========  ==========

The machine carried less load during the tt and ss runs than during those
of section 4, so their gain over 16.39 and 13.97 minutes is not the
setting's alone. Side by side at ff the capture decks took 10 % less
without the second run, which the new setting brought about at code 63.
There the clock run's prediction puts the data edges up to 0.72 ps from
midway between the deck's own instants, and the margin falls 0.088,
0.063 and 0.102 ps below that of exact placement in the runs of section 4,
of the looser tolerances and of this setting, against the 0.1 ps that
triggers the second run. With it the distances at code 63 follow the data
placement of the CI record, and without it they lie up to 0.114 ps away.
Run alone at ff on cores 0 to 3 with four workers
(``build/delay2/runs/v4_ff``), the bench took 17.85 CPU minutes and
4.79 minutes of wall time, 120.5 CPU seconds of them in the second capture
deck at code 63, and printed every figure of ``pair_new_ff`` to the last
digit.

The following table gives the summary figures of the CI record and of the
runs ``v4_tt``, ``v4_ss`` and ``pair_new_ff`` side by side.

================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                            tt, CI       tt, after    ss, CI       ss, after    ff, CI       ff, after
================================  ===========  ===========  ===========  ===========  ===========  ===========
insertion_ps                      70.3278      70.3278      95.3939      95.3939      53.6988      53.6988
range_ps                          194.913      194.913      251.568      251.568      156.283      156.283
step_max_ps                       2.05249      2.05249      2.91537      2.91537      2.00463      2.00463
step_min_ps                       1.1881       1.1881       1.30142      1.30142      0.553687     0.553687
ckb_skew_worst_ps                 0.065035     0.065035     0.338034     0.338034     0.391893     0.391893
duty_error_nominal_ps             1.27372      1.27372      2.45509      2.45509      1.44831      1.44831
duty_error_first_period_ps        1.1521       1.1521       5.38879      5.38879      0.601602     0.601602
duty_error_worst_ps               2.94371      2.94371      5.69537      5.69537      2.50183      2.50183
strobe_amp_power_uw               23.1297      23.1297      26.5754      26.5754      26.3155      26.3155
strobe_amp_idle_current_na        53.4093      53.4093      529.814      529.814      3.25395      3.25395
clk_idle_v                        8.57393e-06  8.57393e-06  0.000127491  0.000127491  2.96103e-07  2.96103e-07
clkb_idle_v                       0.699992     0.699992     0.664925     0.664925     0.734999     0.734999
capture_rise_worst_ps             205.052      205.073      104.322      104.334      272.002      271.998
capture_qf_latest_ps              594.793      594.768      695.52       695.509      527.852      527.86
capture_data_margin_ps            44.4702      44.4859      39.5567      39.5651      41.1882      41.1977
================================  ===========  ===========  ===========  ===========  ===========  ===========

The largest differences over the figures by code and seed are given in the
following table.

================================  ========  ========  ========
Largest difference (ps)           tt        ss        ff
================================  ========  ========  ========
delay_code_N_ps, 128 codes        0.000     0.000     0.000
duty_error_seed_N_ps, 20 seeds    0.000     0.000     0.000
capture figures by code, 20       0.044     0.012     0.072
================================  ========  ========  ========

Every figure lies within 0.1 ps of the CI record, or within 1 % where it is
not a time. The sweep and chain figures are those of the CI record to the
printed digits, because their decks did not change. The largest capture
difference is 0.072 ps on ``capture_qr_rck_rise_code_97_ps`` at ff
(391.863 against 391.935 ps).

8. Open items
-------------

The bench does not hold 15 CPU minutes a corner with margin on a loaded
machine. It took 13.3 to 13.8 minutes at tt and ss and 18.9 at ff, where
code 63 runs its capture deck twice, against the 12.5 aimed at. Every deck
runs at its step limit, so the cost follows the number of time points, and
no step could be raised within 0.1 ps. Each capture code still simulates
the wake-up wait twice, in its clock run and in its whole deck, which is
about 1.8 ns of the 2.9 ns clock run and of the 6 ns deck. The placement
of the data at ff and code 63 lies at the edge of the check that decides
the second run, so that code costs one or two whole decks according to the
last digits of its instants.
