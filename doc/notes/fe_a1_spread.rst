.. ===========================================================================
.. fe_a1_spread.rst    A1 spread with a fully switched RF
.. ===========================================================================

A1 spread with a fully switched RF
==================================

At the calibrated code A1 equals RF/Rin - 1, so A1 holds only if the total RF
at that code is the same at every corner. The first stage switched all of RF
with the legs (a resistor slice and a transmission gate in each leg). The
calibrated leg count then follows 1/gm, so the resistor part of RF moved with
both gm and rscale.

A code sweep of the fe_rin circuit at the five conditions, with the code that
gave 40 Ohm at each, gave the following A1.

============  =====  =====  =====  =======  ======
RF            tt     ss     ff     ss_cold  ff_hot
============  =====  =====  =====  =======  ======
All switched  1.01   0.80   1.18   1.04     0.89
Final         1.00   1.02   0.94   1.17     0.84
============  =====  =====  =====  =======  ======

The final stage leaves 34 Ohm of RF unswitched (it carries only rscale) and
switches the rest as a 3800 Ohm resistor and a one-fin transmission gate per
unit. The gate conductance tracks the inverter gm across corners within 6%,
so that part of RF stays nearly constant at the calibrated code. The three
corners now lie inside 0.9 to 1.1. The crossings still do not, because gm
moves with temperature and the resistors do not. ss_cold reads 1.17 and
ff_hot 0.84.
