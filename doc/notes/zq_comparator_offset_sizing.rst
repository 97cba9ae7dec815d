.. ===========================================================================
.. zq_comparator_offset_sizing.rst    Offset sizing of the ZQ comparator
.. ===========================================================================

Offset sizing of the ZQ comparator
==================================

The first sizing had 150-fin input devices, 16-fin RVT regeneration NMOS and
an 8-fin RVT tail. Over the 20 seeds of ``benches/zq_comparator.sp`` at tt the
offset sigma was 1.02 mV and the worst seed 2.51 mV, or 2.84% of 40 Ohm with
the tap error added. That is too close to the specification's 3%.

The input pair alone accounts for 0.82 mV. A 10 mV threshold shift on one
regeneration NMOS moved the offset by 2.14 mV, so that pair added about
0.5 mV of sigma.

A second sizing (200-fin inputs, 32-fin regeneration NMOS, 2-fin tail)
raised the gain ahead of regeneration only from 4.7 to 5.4 (1.86 mV for the
same shift), because the pair was already close to weak inversion, and it
gave 2.54% at ss. The cell now has 300-fin input devices and 64-fin
regeneration NMOS, which brings the worst corner to 2.08% (ss).
