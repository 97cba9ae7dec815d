.. ===========================================================================
.. strobe_amp.rst    Strobe receiver datasheet
.. ===========================================================================

strobe_amp
==========

1. Design
---------

The strobe receiver turns the two terminated strobe legs into a
rail-to-rail 5 GHz clock pair for the preamble gate. Each leg drives an
8-fin SLVT inverter with the 1:1 P-to-N fin ratio of the fe_term unit. The
legs sit at V_T of that unit, so each input inverter is biased at its own
trip point with no tail source and keeps its full transconductance at the
slow corner, where a tail-current pair at a 0.33 V common mode would have
under 100 mV across its tail. A 3-fin cross-coupled inverter pair between
the two input-stage outputs makes the sides cross together and rejects part
of any common-mode error. It is weak enough against the input inverters to
leave no hysteresis. A 6-fin inverter on each side drives the output.

OUT is high when INP is above INN. The fe_term legs invert, so the lane top
connects the DQS_c leg to INP and the DQS_t leg to INN, and OUT then follows
DQS_t. During the preamble OUT is low and OUTB is high.

2. Ports
--------

The ports follow the cell rules.

=====  =========  =====================================================
Port   Direction  Function
=====  =========  =====================================================
INP    in         DQS_c leg from fe_term, V_T +- 130 to 184 mV
INN    in         DQS_t leg from fe_term, V_T +- 130 to 184 mV
OUT    out        clock, high when INP is above INN, to preamble_gate CLK
OUTB   out        complement of OUT, to preamble_gate CLKB
VDD    supply     0.665 to 0.735 V
VSS    supply     ground
=====  =========  =====================================================

3. Results
----------

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

``benches/strobe_amp.sp`` drives INP and INN through 40 Ohm with
complementary 5 GHz waves of +-130 mV and 25 ps edges after a 600 ps
preamble. Their common mode is the trip point of a self-biased SLVT
inverter of the fe_term unit ratio plus ``vcm_offset``, so it follows V_T
across corners as the fe_term legs do. The receiver is loaded by the
preamble gate, the reference divider on GCK, a 4-fin inverter standing in
for the delay line input, and 10 fF on RST_DIV. Delays run from the
crossing of INP and INN to the midpoint of OUT. The duty-cycle error is the
high time of OUT less half its period. The figures below are for
``vcm_offset`` = 0 unless stated.

==========================================  ======  ======  ======
Figure                                      tt      ss      ff
==========================================  ======  ======  ======
Delay to OUT rising (ps)                    15.1    17.5    13.1
Delay to OUT falling (ps)                   15.3    17.8    13.2
Duty-cycle error of OUT (ps)                0.14    0.29    0.09
OUTB falling less OUT rising (ps)           0.10    0.29    0.04
First edge after the preamble, shift (ps)   0.00    0.00    0.00
Duty-cycle error, common mode +10 mV (ps)   0.66    0.94    0.52
Duty-cycle error, common mode -10 mV (ps)   -0.38   -0.35   -0.35
Power while toggling (uW)                   53.5    43.4    71.3
Power in the preamble (uW)                  20.8    18.3    26.9
==========================================  ======  ======  ======

OUT swings the full supply at every corner. At the crossings the delay to
OUT rising was 16.7 ps (ss at -40 C) and 14.1 ps (ff at 0.665 V and 105 C),
with duty-cycle errors of 0.21 ps and 0.17 ps. The power is far below the
1.0 mW budget. A 12-fin input stage gained under 1 ps at tt, which did not
justify the extra load on the fe_term legs. A 4-fin cross-coupled pair
lowers the common-mode sensitivity by about a fifth and adds 1.7 ps of
delay.

4. Integration
--------------

The duty-cycle error grows by about 0.05 ps per mV of difference between
the legs' common mode and the input inverters' trip point. The input
inverters must therefore keep the type and fin ratio of the fe_term unit.
The fe_term legs have a supply header, which this cell does not. As an
estimate, a 10 mV header drop lowers their common mode by about 5 mV, which
is worth about 0.25 ps here. The receiver's delay is part of the strobe insertion, which
``benches/strobe_path.sp`` measures from the pads to CK against the data
path.
