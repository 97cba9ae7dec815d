.. ===========================================================================
.. sampler_bench_divider_period.rst    Divider clock sources at twice the period
.. ===========================================================================

Divider clock sources at twice the period
=========================================

The first run of ``benches/sampler_demux.sp`` at tt stopped with 16 wrong
bits or missing data edges. The PULSE sources standing in for the divider
had been written with CK4's period and width on CK2 and twice that on CK4,
so the closing edges came every 400 ps and the pattern check compared D
against the wrong slot. With CK2 at 400 ps and CK4 at 800 ps the same run
passed and printed its slack. The pattern check is kept in the deck, since
it is what caught the error.
