Delay code sweep inside the lane bench
======================================

The first lane bench found its delay code from the full 128-code sweep,
``benches/delay_sweep.sp``, at the corner. At tt that step alone took 17
minutes of CPU, which made one lane corner about 45 minutes long.

Cause: each code of the sweep is its own operating point and transient of
about 330 BSIM-CMG devices at a 1 ps step.

Fix: the lane needs only the code nearest one wanted delay, and the line is
monotonic, so it bisects over one-code runs of ``benches/delay_line.sp``
(codes 0 and 127 and seven halvings, about four minutes). The full sweep is
kept for the delay bench, which holds the step, range and monotonic rows.
