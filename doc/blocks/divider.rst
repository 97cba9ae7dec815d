.. ===========================================================================
.. divider.rst    Resettable divide-by-2 and divide-by-4
.. ===========================================================================

divider
=======

1. Design
---------

The divider is a synchronous counter of four positive-edge flip-flops, all
clocked by CK through one 4-fin buffer pair. Each flip-flop is a
pass-gate master and slave with clocked keepers, and its output inverter
(6 fins) is driven straight from the slave node. Every output therefore
changes one clock-to-output delay after the rising CK edge, and CK4 is not
delayed behind CK2 as it would be in a ripple divider.

The CK2 flip-flop takes its next state from a local inverse of CK2, and the
CK2B flip-flop copies CK2. The CK4 flip-flop takes CK4 XNOR CK2 through a
pass-gate select, and the CK4B flip-flop takes its inverse. The next states
depend on CK2 and CK4 only, so a pair that powers up equal is corrected on
the first edge. The complement outputs come from their own flip-flops, and
each output crosses within 2.4 ps of its complement at every corner.

RST is asynchronous. It clears the master and the slave of the CK2 and CK4
flip-flops and sets those of CK2B and CK4B. Because the masters are held as
well, the divider starts correctly whether RST falls while CK is low or
high, and the first rising CK edge after RST falls drives CK2 and CK4 high.

2. Ports
--------

The ports follow the cell rules.

=====  =========  ===================================================
Port   Direction  Function
=====  =========  ===================================================
CK     in         rail-to-rail clock, 5 GHz
RST    in         asynchronous reset, high holds CK2 = CK4 = 0
CK2    out        CK divided by 2, toggles on every rising CK edge
CK2B   out        complement of CK2
CK4    out        CK divided by 4, toggles on every rising CK2 edge
CK4B   out        complement of CK4
VDD    supply     0.665 to 0.735 V
VSS    supply     ground
=====  =========  ===================================================

3. Results
----------

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

``benches/divider.sp`` clocks two dividers at 5 GHz from a chain of SLVT
inverters (2 and 4 fins, then 4 fins for the complement). One is clocked by
CK and one by its complement, as the rising and falling demux dividers are,
and both share one reset. Each output carries 2 fF of demux load. RST is
high for the first 1.28 ns while the clock runs and falls while CK is low,
and so while the second divider's clock is high. Delays run from the CK
midpoint to the output midpoint.

=============================================  ======  ======  ======
Figure                                         tt      ss      ff
=============================================  ======  ======  ======
Clock to output, fastest edge (ps)             22.3    30.5    16.8
Clock to output, slowest edge (ps)             24.4    33.2    18.6
First CK2 rising after RST, CK low (ps)        23.7    31.9    18.2
First CK4 rising after RST, CK low (ps)        24.4    33.0    18.6
First CK2 rising after RST, CK high (ps)       24.3    32.6    18.6
First CK4 rising after RST, CK high (ps)       25.0    33.7    19.1
CK2 and CK4 while in reset, maximum (mV)       26      25      28
CK2 period (ps)                                400.2   400.2   400.1
CK4 period (ps)                                800.0   800.0   800.0
Power (uW)                                     40.3    38.0    45.6
=============================================  ======  ======  ======

Every figure meets the 15 to 40 ps window of the divider contract. The
power is a fifth of the 0.2 mW budget. The small rise of CK2 and CK4 in
reset is clock feed-through onto the held outputs. The same testbench at the
crossings gave 26.5 to 28.7 ps (ss at -40 C) and 20.8 to 22.9 ps (ff at
0.665 V and 105 C) over every output edge.

4. Reset timing
---------------

After RST falls, the master that was held while CK was low must take the
first state before the first rising CK edge. The testbench was rerun at ss
with RST falling closer to that edge. With RST 30 ps ahead, the first CK2
and CK4 edges came 35.7 ps and 37.3 ps after CK. With RST 20 ps ahead, the
divider missed the first edge and started one CK period late. RST must
therefore fall at least 30 ps before the first rising CK edge. RST_DIV from
the preamble gate meets this when GATE_EN rises at least 100 ps before the
first CLK edge. At ss that leaves RST_DIV 37 ps ahead of the first GCK edge
at the reference divider, and more at the dividers behind the delay line.

With a 3-fin reset inverter in place of the 1-fin one, the divider at ss
caught the first edge with 15 ps of lead (its first CK4 edge then came
42 ps after CK) and missed it with 10 ps. That inverter triples the load
that every divider puts on RST_DIV, so the 1-fin inverter was kept.
