.. ===========================================================================
.. tx_driver.rst    Far-end 40 Ohm driver, bench part
.. ===========================================================================

tx_driver
=========

1. Design
---------

The far-end driver stands in for the memory's output stage on every DQ and
strobe trace. A small input inverter takes the bench PRBS source, a
two-stage predriver tapers up at a fan-out of about four, and a push-pull
final stage of SLVT devices (680 PMOS fins, 520 NMOS fins) drives the pad
through a 30 Ohm series resistor. The resistor carries three quarters of the
impedance, so the transistors add little to its spread. PAD follows D. The
driver takes its own supply, separate from the receiver's.

2. Ports and parameter
----------------------

The ports follow the cell rules.

=====  =========  ==================================================
Port   Direction  Function
=====  =========  ==================================================
D      in         data from the bench source, rail to rail
PAD    out        pad of the channel's near end
VDD    supply     driver supply, separate from the receiver
VSS    supply     ground
=====  =========  ==================================================

The instance parameter ``trim`` scales the series resistor and stands in for
the memory's own impedance calibration. It is 1 unless set. The following
trims give 40 Ohm (mean of the two levels) into 40 Ohm at 0.33 V.

=========  =====
Corner     trim
=========  =====
tt         1.004
ss         0.746
ff         1.284
ss_cold    0.839
ff_hot     1.199
=========  =====

3. Results
----------

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

``benches/tx_driver.sp`` drives D through 50 Ohm with 15 ps edges and loads
the pad with 200 fF times cscale and 40 Ohm to 0.33 V, which is what the
line presents until its first reflection returns. The output resistance is
given as the chord from the rail at each level and as the small-signal value
from a 10 mV step of the termination. Edges are 20 to 80% of the static
swing, and delays run from the source midpoint to the pad midpoint. The
table below is for the untrimmed part.

=====================  ======  ======  ======
Figure                 tt      ss      ff
=====================  ======  ======  ======
R high, chord (Ohm)    40.0    49.5    32.6
R low, chord (Ohm)     39.8    47.9    33.0
R high, small (Ohm)    40.3    50.3    32.7
R low, small (Ohm)     40.1    48.6    33.1
pad high (V)           0.515   0.480   0.553
pad low (V)            0.165   0.180   0.149
current high (mA)      4.63    3.74    5.58
current low (mA)       4.14    3.75    4.52
rise, fall (ps)        7.2     9.4     5.6
delay (ps)             28      35      23
=====================  ======  ======  ======

With the trims of section 2 the driver measures 40.8 and 39.2 Ohm at ss and
39.8 and 40.2 Ohm at ff, for pad levels of 0.496 V and 0.163 V at ss.
