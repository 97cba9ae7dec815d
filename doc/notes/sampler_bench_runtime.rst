.. ===========================================================================
.. sampler_bench_runtime.rst    First slack bench far over its CPU budget
.. ===========================================================================

First slack bench far over its CPU budget
=========================================

The first version of ``benches/sampler_demux.sp`` simulated eight sampler
and demux chains (two paths, two input levels, two divider delays) for
2.6 ns with a 0.5 ps step, and took 434 s at tt. The BSIM-CMG devices cost
about 9 s per chain and nanosecond at a 1 ps step, and the measurement
window only began at 1.3 ns.

The measurement window now starts at 0.7 ns, the run stops at 1.6 ns, the
step is 1 ps and the KLU solver is selected, which gives the same slack to
within 0.01 ps. The deck now takes 130 s at tt and 165 s at ss and ff,
still over the two minutes per corner that LONAR architecture, section 7, gives the
whole sampler bench, which also holds the offset run (about 90 s at tt).
