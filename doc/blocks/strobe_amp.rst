.. ===========================================================================
.. strobe_amp.rst    Strobe receiver datasheet
.. ===========================================================================

strobe_amp
==========

1. Design
---------

The strobe receiver turns the two strobe legs into a rail-to-rail 5 GHz
clock pair for the preamble gate. Each leg drives an 8-fin SLVT inverter
with the 1:1 P-to-N fin ratio of the fe_term unit. The legs sit at V_T of
that unit, so each input inverter is biased at its own trip point with no
tail source and keeps its full transconductance at the slow corner, where a
tail-current pair at a 0.33 V common mode would have under 100 mV across its
tail. A 3-fin cross-coupled inverter pair between the two input-stage
outputs makes the sides cross together and rejects part of any common-mode
error. It is weak enough against the input inverters to leave no
hysteresis. A 6-fin inverter on each side drives the output.

Each input inverter has its own 12-fin PMOS header and 12-fin NMOS footer,
switched by EN. With EN low the input stage draws no current whatever its
floating inputs do, a1 is pulled high and b1 low, and OUT is then held low
and OUTB high, which is the strobe's preamble state. A header and footer
shared by both sides left a current path between a1 and b1 with EN low
(see the note on the enable sneak path).

In the lane top each leg passes its own copy of fe_gain between fe_term and
this cell, because the termination's output swing alone is too small to set
the strobe slope. fe_term and fe_gain both invert, so the DQS_t leg drives
INP and OUT follows DQS_t.

2. Ports
--------

The ports follow the cell rules.

=====  =========  =====================================================
Port   Direction  Function
=====  =========  =====================================================
INP    in         DQS_t leg from its fe_gain, about V_T
INN    in         DQS_c leg from its fe_gain, about V_T
EN     in         high to receive, low cuts the input stage current
OUT    out        clock, high when INP is above INN, to preamble_gate CLK
OUTB   out        complement of OUT, to preamble_gate CLKB
VDD    supply     0.665 to 0.735 V
VSS    supply     ground
=====  =========  =====================================================

3. Results
----------

3.1 Block bench
^^^^^^^^^^^^^^^

``benches/strobe_amp.sp`` drives INP and INN through 40 Ohm with
complementary 5 GHz waves of +-130 mV and 25 ps edges after a 600 ps
preamble, with EN high. Their common mode is the trip point of a
self-biased SLVT inverter of the fe_term unit ratio, so it follows V_T
across corners. The receiver is loaded by the preamble gate, the reference
divider on GCK, a 4-fin inverter standing in for the delay line input, and
10 fF on RST_DIV. Delays run from the crossing of INP and INN to the
midpoint of OUT. The duty-cycle error is the high time of OUT less half its
period.

The following table gives the schematic results of that bench with one
24-fin header and footer shared by both sides, run once at each corner
outside signoff. The cell with a header and footer per side has not been
run through this bench at every corner.

==========================================  ======  ======  ======
Figure                                      tt      ss      ff
==========================================  ======  ======  ======
Delay to OUT rising (ps)                    16.6    19.2    14.5
Delay to OUT falling (ps)                   16.9    19.8    14.7
Duty-cycle error of OUT (ps)                0.35    0.62    0.21
OUTB falling less OUT rising (ps)           0.33    0.63    0.16
First edge after the preamble, shift (ps)   0.00    0.00    0.00
Power while toggling (uW)                   49.4    40.4    64.6
Power in the preamble (uW)                  18.7    16.4    24.0
==========================================  ======  ======  ======

OUT swings the full supply at every corner. The shared header and footer
added about 1.5 ps of delay against the cell without EN.

With a 12-fin header and footer on each side, the same bench at tt gives
19.7 ps to OUT rising, 20.1 ps to OUT falling, a duty-cycle error of
0.42 ps and 51.8 uW while toggling. The delay bench's idle deck (the strobe
chain with EN low, operating point only) gives 53 nA into the cell at tt,
with OUT at 9 uV and OUTB at the supply. The shared version drew 90 uA
there. The same idle deck under signoff gives 530 nA at ss and 3.3 nA at
ff. The block bench figures have not been run at ss or ff for this version.

3.2 Strobe chain
^^^^^^^^^^^^^^^^

The delay bench (``python3 -m lonar.delay``) runs the whole strobe chain of
the lane top from the pads to CK: fe_term and fe_gain on each leg, this
cell, the preamble gate with the reference divider, and the delay line at
code 0 loaded by two samplers and two dividers. The pads are driven through
40 Ohm with 30 ps edges between VDD/2 - 0.3 V and VDD/2 + 0.3 V, which puts
them at about V_T +- 150 mV. fe_term is at ZQ code 16.

The duty-cycle error is half of CK's high time less its low time, on the
second strobe period. Every FinFET of the chain gets its own threshold draw
(7.07 mV over the root of its fins) for each of 20 fixed seeds, and each
instance, down to every stage of the delay line, draws separately.

The results are in section 4 of the delay line datasheet, per corner and
with the run that made them. The budget for the whole chain is 4 ps. At ss
the worst seed gives 7.01 ps at CK and 5.94 ps already at OUT of this cell.

4. Integration
--------------

The duty-cycle error grows by about 0.05 ps per mV of difference between
the legs' common mode and the input inverters' trip point, so the input
inverters must keep the type and fin ratio of the fe_term unit. EN is the
slice's EN net, so the receiver is off whenever the front end is.
