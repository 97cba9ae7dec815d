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
own trip point, multiplies that again by about 2.5. On the line of that
time the run without mismatch gave 7.95 ps at CK and seed 15 18.87 ps. The
line as sized for doubled wires gives 4.22 ps and 16.53 ps
(``make crossed`` on ac23917, ``runs/crossed_delay_ss_rc_low.log``). The
cause is the legs' gain, which follows RF, and the delay bench also holds
fe_term at ZQ code 16 where the zq bench found 18 at ss_rc_low on the
earlier line (and 28 at ss).

4. Attempts
-----------

The following table lists the attempts. Each was run on a copy of the cells
through the chain deck of the delay bench, so the cells in the tree did not
change. The first two rows used the earlier enable buffers of fe_term and
fe_gain, and the last three the tapered buffers that the tree holds now.
Each attempt is compared with the row without a change above it.

=======  =========================================  =========  =========  ============  ===========  ===========
Attempt  Change                                     Worst, ss  Nominal,   strobe_amp    fe_gain      Pads to CK
                                                               ss         power, ss     power, ss
=======  =========================================  =========  =========  ============  ===========  ===========
0        none, earlier enable buffers               7.01 ps    2.60 ps    26.5 uW
1        2-fin cross-coupled pair between OUT and   6.05 ps    1.95 ps    30.3 uW                    +1.8 ps at
         OUTB                                                             (+14%)                     tt
0        none, tapered enable buffers               4.95 ps    1.64 ps    26.6 uW       520 uW
2        1-fin cross-coupled pair between OUT and   4.41 ps    1.18 ps    28.5 uW       520 uW       +1.4 ps at
         OUTB                                                             (+7.1%)                    ss
3        fe_gain first stage as stacks of two       3.75 ps    0.70 ps    26.0 uW       509 uW       +3.6 ps at
         60-fin devices                                                   (-2.1%)       (-2.1%)      ss
=======  =========================================  =========  =========  ============  ===========  ===========

Attempt 1 makes OUT and OUTB cross together, which takes the output
stage's systematic part from CLK (2.95 to 1.81 ps on the second period)
and lowers strobe_amp's own spread from 0.69 to 0.51 ps. It misses the
4 ps budget at ss and draws 14% more power in the chain at ss and 20% more
at tt, over the 10% that the cell may grow, so it was not kept. A further
attempt on strobe_amp alone was not run then, because the ideal receiver of
section 2 already left 3.99 ps. The insertion and power changes at tt were
measured with the uncommitted fe_term and fe_gain of the tree at the time,
with and without the pair.

The tapered enable buffers took the worst seed to 4.95 ps and the nominal
error to 1.64 ps (``runs/signoff_ci.log``), and attempts 2 and 3 start from
that tree. They were run at ss only, on copies of the committed tree that
carry the working tree's Python package. Only the chain part of the delay
bench was run, from a short script that calls ``run_chain`` for the run
without mismatch and for seeds 1 to 20 (4 workers, 2 ps step). The code
sweep and the idle operating point of the bench were not run. The unchanged
copy gave 4.95 ps, 1.64 ps and 26.58 uW, the figures of the CI record.

The strobe_amp power is the bench's own figure, taken over the first CLK
period of the run without mismatch. The fe_gain power comes from a further
run without mismatch in which the true leg's fe_gain has a supply of its
own, over the same period. Pads to CK is the time from the second rising
crossing of the pads to the second rising edge of CK in the run without
mismatch.

Attempt 2 adds a cross-coupled inverter pair of 1 fin per device between OUT
and OUTB, half the size of attempt 1, after the output inverters. The
systematic part falls by 0.46 ps to 1.18 ps. Every seed moves by 0.28 to
0.63 ps in the same direction, so the spread hardly changes and seed 15
still gives 4.41 ps. The cell's power grows 7.1% at ss (7.3% over the
second period), within the 10% allowed, and pads to CK grows 1.4 ps. It
misses the 4 ps budget.

Attempt 3 lowers the offset between the legs, the largest part of the
spread in section 2. Each input device of fe_gain's first stage becomes a
series stack of two 60-fin devices. The stack has four times the gate area
of the 30-fin device at about the same current, so the stage's threshold
spread should fall by half while its current and gain stay close to what
they were. The lower halves of the stacks are placed after every other
device of the cell, because the bench draws thresholds in line order and
every other device then keeps the draw it had in the unchanged cell.

The worst seed (15) falls from 4.95 to 3.75 ps, the nominal error from 1.64
to 0.70 ps and the first period's error from 4.21 to 3.46 ps. Seed 3 rises
from 1.31 to 2.45 ps, as its stacks draw thresholds of their own. The
fe_gain power falls 2.1% at ss (520 to 509 uW) and strobe_amp's by as much.
fe_gain grows from 6188 to 6368 fins (2.9%). Its output swing rises from
495 to 512 mV and the slope of INP less INN at its crossing from 28.8 to
30.9 mV/ps. Pads to CK grows 3.6 ps, of which 3.1 ps comes before the
strobe_amp inputs. The attempt meets the 4 ps budget at ss with 0.25 ps to
spare on 20 seeds.

Attempt 3 was then taken into the tree for one whole CI run, with
zq_replica's copy of fe_gain changed to match. The zq and sampler benches at
tt passed (calibrated Rin 39.2 to 40.9 Ohm, comparator error 1.31%, worst
offset 12.1 mV), and in CI the delay bench gave 3.75 ps at ss. The model
bench at ff failed, because the GCK wake-up deck found no idle operating
point at ff and -40 C (doc/notes/fe_gain_stacked_input.rst). The change was
taken back, so the row stays pending with 4.95 ps in the tree and 3.75 ps
as the best figure on a copy. Attempt 2 at tt and ff, and attempts 2 and 3
together, were not run.
