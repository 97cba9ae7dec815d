.. ===========================================================================
.. sampler_bench_fault_crash.rst    Sampler bench stopped on the planted fault
.. ===========================================================================

Sampler bench stopped on the planted fault
==========================================

With the planted fault applied to a copy of the tree (one fin on the IN
side of the input pair), the first run of the sampler bench at tt ended
with a non-zero exit and printed no offset. The slack deck's measures of
the D edges failed, because the faulty sampler decided low on every bit,
full swing included, and D never moved. A bench that stops prints no
figure, so the offset row could not fail on it.

A sampler that far off balance is a result of the circuit, not a broken
measurement. The slack deck now measures D on a copy whose last point is
flipped, so every measure finds a crossing, counts wrong bits and missing
edges in ``demux_bit_errors``, and prints the slack only when that count
is 0. The resolve and aperture searches print a lower bound or a count in
the same way (sampler datasheet, section 6). A failed simulation or an
unreadable log still ends the bench with a non-zero exit.

A fault check by ``signoff run --only faults`` then failed to catch the
fault. At tt and ss the bench printed offsets of 205.9 and 195.5 mV, but at
ff the faulted sampler took a full-swing rising step when it arrived near
the CK edge and missed it when it arrived 50 ps earlier. The aperture search
found its decisions not monotonic in the step time and stopped the bench,
and a row with a run that gave no value is an error, not a failure. A
search without one clean flip is now counted in
``aperture_cases_without_flip`` in the same way as a search that never
flips.
