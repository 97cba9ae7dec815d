.. ===========================================================================
.. zq_comparator_latch_loading.rst    Latch loading on the StrongARM outputs
.. ===========================================================================

Latch loading on the StrongARM outputs
======================================

The first cut drove a NAND SR latch directly from SET_N and RESET_N. With
mismatch off, the offset search in ``benches/zq_comparator.sp`` at tt found a
systematic offset of +1.39 mV, and +0.85 mV after the input filter of the
kickback note was added.

Every trial starts with OUT low. In that state the NAND transistor driven by
SET_N conducts with its source and drain at VSS, while its partner on RESET_N
is cut off, so SET_N carries more gate capacitance and falls later than
RESET_N for the same input.

Each StrongARM output now drives one inverter, and the inverters drive a NOR
latch, so both outputs see the same load whatever the latch holds. The same
search at tt gives 8 uV, which is half its resolution.
