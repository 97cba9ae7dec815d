.. ===========================================================================
.. delay_sweep_runtime.rst    Operating point cost in the code sweep
.. ===========================================================================

1. Operating point by gmin stepping
===================================

The first sweep needed 8 to 9 s of operating point for every code, more than
its transient. A plain Newton start fails on the kit's FinFET cards for a
chain of this depth, with or without a larger iteration limit, so ngspice
fell back to gmin stepping with about 1400 iterations. The fix is a set of
nodesets in the sweep deck that gives the known DC state with the clock low
(taps low, stage middles high, selects from the code bits). The operating
point then takes about 20 iterations and 0.3 s. The run was the sweep deck
at tt, code 0.

2. Sweep length
===============

Each code costs its own operating point and a transient that ends just
after the second rising edge leaves the line, about 4 s at code 0 and 10 s
at code 127. One sweep of 128 codes took 1071 s at ss and 1217 s at ff on
one CPU of this machine. The cost is the BSIM-CMG evaluation of about 330
devices at a 1 ps step, so the sweep is a long run and not a quick check.
The single-code bench shows that the second rising edge and the seventh
differ by under 0.01 ps at tt, so the shorter run loses nothing.
