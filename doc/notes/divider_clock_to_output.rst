.. ===========================================================================
.. divider_clock_to_output.rst    First divider too slow for its window
.. ===========================================================================

Divider clock-to-output above 40 ps
===================================

The first divider was built of LVT devices with 2-fin clock buffers, 1-fin
slave pass gates and master gates, and 2-fin output inverters. In
``benches/divider.sp`` at tt, CK to CK2 took 44.5 ps against the 40 ps upper
limit of the divider contract. The same cell in SLVT still took 52.0 ps at
ss. The output inverter charging the 2 fF demux load and the select gates
of the divide-by-4 took about 15 ps of that, and the 1-fin pass gate that
drives the output inverter took another 7 ps.

The slave pass gates and the master gates were doubled, the output
inverters went to 6 fins and the clock buffers to 4 fins, all in SLVT. The
same bench then gave 16.8 ps (ff) to 33.2 ps (ss) over every output edge,
and the power at tt rose from 29 uW to 40 uW.
