.. ===========================================================================
.. sampler_latch_memory.rst    Set-reset latch load gave the sampler memory
.. ===========================================================================

Set-reset latch load gave the sampler memory
============================================

The first sampler drove a NAND set-reset latch straight from the StrongARM
outputs. Its 20-seed offset run at tt passed (12.6 mV worst), but the
nominal threshold moved with the NAND sizing, from 3.8 mV to 8.3 mV, which
pointed at a state-dependent load. A threshold search preceded by a forced
decision of each sign (nominal devices, tt, 500 Ohm source) gave 8.7 mV
after a 0 and 2.9 mV after a 1, a memory of about 6 mV.

The NAND inputs load the StrongARM outputs with a gate capacitance whose
Miller part depends on the state held from the previous bit, so the two
outputs start each decision with unequal loads.

The fix puts a small inverter on each StrongARM output and builds the
set-reset latch from NOR gates. Every inverter output is low at the start
of each decision whatever the previous bit, so both sides see the same
load. The same search then gave 6.20 mV and 6.10 mV at tt and 4.54 mV and
3.86 mV at ss. The NOR pull-up is two PMOS in series, so it was given four
fins and the output latch inputs were cut to one fin, which kept the
resolve time at ss at 46 ps against 51 ps before the change.
