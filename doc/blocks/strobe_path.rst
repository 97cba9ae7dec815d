.. ===========================================================================
.. strobe_path.rst    Strobe insertion against the data path
.. ===========================================================================

Strobe path insertion
=====================

1. Measurement
--------------

``benches/strobe_path.sp`` measures E, the strobe insertion less the data
path delay, from the pads. It follows the lane top for one pin: three
fe_term legs, fe_gain and vref_replica on DQ, fe_gain on each strobe leg,
strobe_amp with EN high, preamble_gate,
the reference divider, one delay_line, two samplers on the DQ path and the
two demux dividers. Each pad is driven by a rail-to-rail source with 15 ps
edges through 40 Ohm and carries 200 fF. DQS_t is held low for a 1 ns
preamble and then toggles at 5 GHz, DQS_c is its complement, and DQ carries
1010 edge-aligned with DQS_t. There is no channel, so the figures hold the
receiver's own delays only. GATE_EN rises at 0.5 ns.

The insertion runs from the sixth rising crossing of DQS_t over DQS_c at the
pads to the sixth rising edge of CK. Every strobe edge passes the gate, so
the two edges belong together at any delay code. The data delay runs from
the DQ pad crossing VREF to the fe_gain output crossing VREF. ``params.inc``
sets the delay line ``code`` and the fe_term ``zq_code``.

2. Results
----------

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

The following table is for code 0 and ZQ code 16. It was made before each
strobe leg had its own fe_gain and before strobe_amp had EN, and has not
been run again since. The leg gain stage adds about the same delay as
fe_gain on the data path, so E should move by less than the delay of one
such stage.

========================================  ======  ======  ======
Figure                                    tt      ss      ff
========================================  ======  ======  ======
Pads to CLK (ps)                          19.1    23.7    15.6
Pads to GCK (ps)                          30.4    38.6    24.6
Pads to CK (ps)                           97.3    130.1   75.6
DQ pad to sampler input (ps)              13.7    16.9    11.2
E, insertion less data delay (ps)         83.6    113.1   64.4
CK duty-cycle error (ps)                  1.9     1.6     1.0
========================================  ======  ======  ======

E at ff is 64.4 ps, inside the 70 ps budget (LONAR architecture, section 4). The strobe_amp and
the preamble gate take about 22 ps of it at ff (pads to GCK less the data
delay is 13.4 ps), and the delay line at its lowest code takes 51 ps. At ss
E is 113 ps, more than one half UI, so the trained code there wraps by one
UI with a bit slip.

The CK duty-cycle error at the delay line output is 1.0 to 1.9 ps, against
0.5 ps or less at GCK in ``benches/strobe_amp.sp``, where GCK drives a
lighter load than the delay line.
