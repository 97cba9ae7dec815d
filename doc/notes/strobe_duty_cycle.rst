.. ===========================================================================
.. strobe_duty_cycle.rst    Strobe chain duty error traced block by block
.. ===========================================================================

Strobe chain duty-cycle error by block
======================================

The delay bench gives a worst duty-cycle error of 7.01 ps at CK over 20
seeds at ss, against the 4 ps budget. The chain deck of the bench was run
again at ss with every node between the pads and CK recorded, for the run
without mismatch and for each seed (second strobe period, as the bench
measures it). The error at each node is taken from the crossing of the two
legs where the signal is differential, and from VDD/2 at CLK, GCK and CK.
The runs used the cells of the committed tree and a 2 ps step.

1. Systematic part
------------------

Without mismatch the error grows along the chain as the following table
shows.

==========================  =========  =========  =========  =========
Node                        Period 0   Period 1   Period 4   Settled
==========================  =========  =========  =========  =========
Pads (DQS_t against DQS_c)  -0.21      -0.06      -0.01
fe_term outputs             -1.54      -0.57      -0.05
strobe_amp inputs           3.68       0.98       0.09
a1 against b1               5.24       1.29       0.10
CLK                         6.90       2.95       1.91       1.80
GCK                         6.33       2.40       1.23
CK                          4.66       2.60       1.69       1.53
==========================  =========  =========  =========  =========

Two parts make up the 2.60 ps that the bench measures. About 1.1 ps is the
start of the strobe, because the legs' header and footer nodes take about
eight periods to settle and the legs carry a differential error of 0.98 ps
on the second period. The rest is the single-ended output stage of
strobe_amp. Its input-stage outputs a1 and b1 cross near 0.22 V, well below
the output inverters' trip point, and their rising edges are slower than
their falling ones, so CLK carries +1.9 ps once settled and CLKB about
-1.3 ps while a1 against b1 carries 0.1 ps. The preamble gate takes GCK
from CLK and removes about 0.6 ps.

2. Mismatch spread
------------------

The following table gives the spread over the 20 seeds that each block
adds, as the standard deviation of the change in error across the block.

=============================================  ========  ============
Block                                          ss        ss_rc_low
=============================================  ========  ============
Legs, pads to strobe_amp inputs                1.46 ps   3.10 ps
strobe_amp                                     0.69 ps   5.16 ps
preamble_gate                                  0.35 ps   0.50 ps
delay_line at code 0                           0.92 ps   1.00 ps
Whole chain at CK                              2.24 ps   8.71 ps
Offset between the legs at strobe_amp          10.9 mV   13.8 mV
Slope of INP less INN at its crossing          30 mV/ps  9 mV/ps
=============================================  ========  ============

At ss the legs' spread comes from a DC offset between INP and INN of
10.9 mV standard deviation, which the DC-coupled gain of fe_term and
fe_gain builds from their own mismatch. It moves the error by about
0.13 ps per mV. The worst seed (15) has 17.4 mV, 2.92 ps at the strobe_amp
inputs, 5.94 ps at CLK, 4.56 ps at GCK and 7.01 ps at CK, so the delay line
adds 2.45 ps of its own.

Taking each seed's error at the strobe_amp inputs and adding only what the
gate and the line add gives the chain with an ideal receiver. Its worst
seed is still 3.99 ps (seed 15), so no change to strobe_amp or the preamble
gate alone can bring the worst of 20 seeds clearly under 4 ps at ss. The
offset between the legs and the line's own spread must come down as well.

3. Low passives
---------------

At ss_rc_low (ss devices, rscale 0.85, cscale 0.90) the fe_term output
swings 27 mV where it swings 62 mV at ss, and the fe_gain output swings
0.24 to 0.42 V instead of 0.08 to 0.58 V. The slope at the strobe_amp
inputs falls from 30 to 9 mV/ps, so the same offsets give three times the
error at the inputs, and strobe_amp, whose two sides each switch at their
own trip point, multiplies that again by about 2.5. The run without
mismatch gives 7.95 ps at CK and seed 15 18.87 ps, as recorded in
``runs/crossed_delay_ss_rc_low.log``. The cause is the legs' gain, which
follows RF, and the delay bench also holds fe_term at ZQ code 16 where the
zq bench finds 18 at ss_rc_low (and 28 at ss).

4. Attempts
-----------

The following table lists the attempt. It was run on a copy of the cell
through the chain deck of the delay bench, so the cell in the tree did not
change.

=======  ==========================================  =========  =========  ============  ===========
Attempt  Change                                      Worst, ss  Nominal,   strobe_amp    Pads to CK,
                                                                ss         power, ss     tt
=======  ==========================================  =========  =========  ============  ===========
0        none                                        7.01 ps    2.60 ps    26.5 uW
1        2-fin cross-coupled pair between OUT and    6.05 ps    1.95 ps    30.3 uW       +1.8 ps
         OUTB                                                             (+14%)
=======  ==========================================  =========  =========  ============  ===========

Attempt 1 makes OUT and OUTB cross together, which takes the output
stage's systematic part from CLK (2.95 to 1.81 ps on the second period)
and lowers strobe_amp's own spread from 0.69 to 0.51 ps. It misses the
4 ps budget at ss and draws 14% more power in the chain at ss and 20% more
at tt, over the 10% that the cell may grow, so it was not kept. A second attempt was not run,
because the ideal receiver of section 2 already leaves 3.99 ps. The
insertion and power changes at tt were measured with the uncommitted
fe_term and fe_gain of the tree at the time, with and without the pair.

Not fixed. The row stays pending. Closing it needs a smaller offset between
the strobe legs (fe_term and fe_gain), a smaller spread from the delay
line at code 0, and the output-stage fix of attempt 1 at a lower power.
