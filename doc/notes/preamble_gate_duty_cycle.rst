.. ===========================================================================
.. preamble_gate_duty_cycle.rst    GCK duty error from the NAND pull-up
.. ===========================================================================

GCK duty-cycle error of 2.4 ps
==============================

In the first preamble_gate the NAND that gates CLK had 2-fin pull-ups and a
4-fin series pull-down, and the NOR of the complement path mirrored it.
``benches/strobe_amp.sp`` at tt gave a GCK fall delay of 13.7 ps and a rise
delay of 11.5 ps from CLK, so GCK stayed high 2.4 ps longer than CLK. This
error passes unchanged through the delay line into CK and CKB, where the
timing budget allows 4 ps for the whole path. Larger output inverters made it
worse (3.7 ps with 8-fin PMOS).

The NAND pull-up went to 3 fins and the NOR series pull-up to 6 fins. The
same bench then gave 0.12 ps at tt, 0.51 ps at ss and -0.11 ps at ff.
