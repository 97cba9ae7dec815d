.. ===========================================================================
.. front_end.rst    Termination front end, gain stage and replicas
.. ===========================================================================

Termination front end
=====================

1. Design
---------

fe_term terminates the line with a shunt-feedback inverter and self-biases at
its trip point V_T, so the pad needs no resistor to a rail. The stage is built
of legs. Each leg is an inverter slice with its own RF slice, and the RF slice
is split into two equal halves: one from the pad to the inverter gate (the
tap) and one from the tap through a transmission gate to OUT. Every leg is a
scaled copy of the others, so Rin = RF/(1 + A1) follows the inverse of the
enabled units exactly, and the ZQ code sets it.

The tap is what keeps the stage linear. The line current flows through RF
into OUT and is absorbed by the inverter devices, which see only the tap
voltage. At the data levels that is about 0.4 of the pad swing (0.34 to 0.45
over the corners), about 70 mV, so both devices stay in saturation (margins
in section 5) and the large-signal conductance stays close to the
small-signal one. RF carries most of Rin, and the inverter's part, about one
third, is the only part that compresses. The three points of the termination
(small-signal Rin and the chords at both data levels) therefore lie within
3.1% of each other at every corner and crossing.

A unit is one SLVT NMOS fin and one SLVT PMOS fin (trip point near 0.33 V),
with a PMOS header of 20 fins and an NMOS footer of 16 fins. Every inverter of
fe_term, fe_gain, vref_replica and zq_replica is built from this unit, so their
trip points match. The RF switches are RVT transmission gates of 8 fins per
unit. They are not part of the unit, because they only pass current, and RVT
keeps the ZQ path leakage low with EN low.

A disabled leg has its header, footer and switch open, so it leaves no path
from the pad or OUT to either rail. With EN low every leg is open, and a
2-fin NMOS holds OUT at VSS, so the next stage never sits at its trip point in
idle.

fe_gain carries nearly all the gain. It has three shunt-feedback inverter
stages of 30, 40 and 60 units, each with 2.2 kOhm of feedback, and is DC
coupled to OUT of fe_term. It inverts, so fe_term and fe_gain together keep
the polarity of the pad. Its input draws no line current, and with EN low
its output is held at VSS.

vref_replica is 24 units with input tied to output and 1 pF of decoupling, so
VREF equals V_T. zq_replica holds line-for-line copies of fe_term and of the
whole of fe_gain with the same 4 fF stand-in for the two sampler inputs. The
later stages of fe_gain change the load of the first one, so a copy of the
first stage alone read up to 0.9% away from fe_term.

2. Ports
--------

The ports follow the cell rules.

============  ==========================================  ====================================
Cell          Ports                                       Notes
============  ==========================================  ====================================
fe_term       IN OUT EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS       IN is the pad, OUT drives fe_gain
fe_gain       IN OUT EN VDD VSS                           OUT drives both sampler inputs
vref_replica  VREF EN VDD VSS                             VREF drives both sampler VREF inputs
zq_replica    PAD ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 EN VDD VSS          PAD goes to the 40 Ohm reference
============  ==========================================  ====================================

In the lane top (``cells/rx_slice.sp``) the code pins of the three fe_term
instances take TERM[4:0], the logic's last good search result, and those of
zq_replica take ZQ[4:0], the code on trial, so a search never moves a live
termination.

3. Sizes
--------

The legs of fe_term are binary above a base of 312 units. Each RF half is
10.5 kOhm divided by the leg's units. The table gives each leg.

======  =====  ===============  ===========  ============
Leg     Units  Enabled by       RF half      Switch fins
======  =====  ===============  ===========  ============
Base    312    EN               33.65 Ohm    2496 + 2496
ZQ0     9      EN and ZQ0       1166.7 Ohm   72 + 72
ZQ1     18     EN and ZQ1       583.3 Ohm    144 + 144
ZQ2     36     EN and ZQ2       291.7 Ohm    288 + 288
ZQ3     72     EN and ZQ3       145.8 Ohm    576 + 576
ZQ4     144    EN and ZQ4       72.9 Ohm     1152 + 1152
======  =====  ===============  ===========  ============

The code runs from 312 units (code 0) to 591 units (code 31). The units at
40 Ohm spread 1.64 times from ff to ss, because RF spreads with rscale and the
inverter's third of Rin spreads with gm. An LSB of 9 units covers that spread
between codes 3 and 28 with steps under 3% of Rin. The base was set so that
the mismatch seeds at ff and ss lie about equally far inside that range
(see the note on spare ZQ codes at ss, where the base rose from 305
units).

4. Calibration
--------------

The ZQ node of zq_replica is V_T + (VDD - V_T) Rin/(Rin + 40) with the 40 Ohm
reference to VDD, so it reads the chord at the high level. The comparator's
other input is a tap between VREF and VDD, 149.5 kOhm to VDD and 150.5 kOhm
to VREF (ratio 0.5017), decoupled in the lane top. That ratio is a chord of
40.27 Ohm. It sits half a tt step (1.09%) above 40 Ohm for the middle of the
three points' span at tt, corrected for the gap between that middle and the
high chord (0.36%). The search settles on the lowest code whose ZQ node is
below the tap.

The table gives the code that the tap selects at each condition, from the
node table of the zq bench (``runs/zq_NAME.log`` and
``runs/crossed_zq_NAME.log``), with the step from the code below to it
from ``scripts/zq_code_steps.py`` (``runs/zq_spare_attempt_1_NAME.log``).
``benches/zq_sweep.sp`` finds no operating point at ff with the enable
buffers of section 7, so the lane and the zq bench take the node table
from the zq bench's own decks.

==========  =====  =========  =========  ==========
Condition   Code   Tap (V)    Step (%)   Crossing
==========  =====  =========  =========  ==========
tt          14     0.5168     2.14       13.21
ss          27     0.4922     1.66       26.23
ff          3      0.5418     2.79       2.89
ss_cold     22     0.4916     1.83       21.39
ff_hot      8      0.4912     2.43       7.75
ss_rc_low   18     0.4922     1.96       17.03
ff_rc_high  12     0.5418     2.23       11.96
==========  =====  =========  =========  ==========

The crossing is the fractional code at which the ZQ node equals the tap,
and the code is the next whole code above it. Within codes 3 to 28 every
step is at most 2.80% of Rin at every condition. The first step (code 0 to
1) is 2.91% to 2.97%, outside the range that calibration can pick at any
condition.

5. Results
----------

The figures in this section are schematic results of the decks named, each
run through ``lonar.bench.Context`` at the corner, on the 305-unit base leg
at the code that base picked (the code row below).
Rin, the chords, the span, A1 and the replica error come from
``benches/fe_rin.sp``, the off-state figures from ``benches/zq_off.sp`` and
the rest from ``benches/fe_stage.sp``. The chords use a 40 Ohm source at 0 V
and at VDD, and the span is the largest of the three points over the
smallest, less one. The saturation margin is Vds less the model's
saturation voltage for the base leg, at the level where that device carries
the line current. Those runs are not kept in runs/.

The following table gives the figures at each condition.

==============================  =======  =======  =======  =======  =======
Figure                          tt       ss       ff       ss_cold  ff_hot
==============================  =======  =======  =======  =======  =======
Code                            14       27       4        23       9
Rin small-signal (Ohm)          40.03    40.28    39.56    39.46    39.54
Chord, high level (Ohm)         40.32    40.33    39.95    39.73    39.76
Chord, low level (Ohm)          40.90    41.50    40.17    40.62    40.38
Span of the three points (%)    2.20     3.04     1.55     2.92     2.13
A1                              0.329    0.215    0.421    0.443    0.270
A2 (fe_gain)                    25.7     13.6     43.5     27.5     18.1
Tap swing over pad swing        0.391    0.453    0.338    0.403    0.415
Replica error (%)               0.000    0.000    0.000    0.000    0.000
Trip point (V)                  0.3320   0.3179   0.3471   0.3168   0.3165
VREF (V)                        0.3320   0.3178   0.3471   0.3168   0.3160
PMOS margin (mV)                47       4.5      76       66       14
NMOS margin (mV)                81       80       76       98       62
Header drop, peak (mV)          5.1      5.2      5.4      4.3      5.2
Footer drop, peak (mV)          5.4      5.2      5.9      4.6      5.6
fe_term power (mW)              2.81     2.47     3.38     2.01     2.90
fe_gain power (mW)              0.55     0.50     0.69     0.33     0.72
vref_replica power (mW)         0.155    0.106    0.239    0.087    0.177
Reference current, EN low (uA)  0.141    2.62     0.049    0.019    4.98
OUT with EN low (mV)            3.7      22       0.2      0.1      17
==============================  =======  =======  =======  =======  =======

Power is the average over a 16-bit pattern at 10 Gb/s from a 40 Ohm source
with 15 ps edges and a 200 fF pad. fe_term's figure includes the current that
it sources into the line. With EN low the reference current is leakage
through the open RF switches, and OUT stays within 22 mV of VSS.

The lane has three fe_term instances (DQ and both strobe legs), which at tt
draw 8.4 mW together. A1 runs from 0.22 to 0.44. A1 is not held to a window,
because the span of the three points, not the gain, is what the termination
must meet.

6. Lane at tt
-------------

The transistor lane was run once at tt with these cells, at ZQ code 14 and
delay code 26 (175 UI, 167 bits of PRBS7 sent). The operating point of that
run needed gmin stepping, because the plain-Newton start of the whole lane is
not solved yet, and no model characterisation was run with it. The following
table gives its figures.

==============================  ======
Figure                          tt
==============================  ======
Bit errors (of 144 compared)    0
Eye height, sampler input (mV)  622
Eye width (UI)                  0.88
Receive energy (pJ/bit)         1.08
==============================  ======

7. Enable buffers
-----------------

Every enable net is driven by a tapered buffer of RVT inverters at a
fan-out of about 5 a stage, sized for EN rising. Only idle exit is timed,
so each stage's second device is a quarter of the stage, or half in the
final stage, where it holds an unused leg's nets against the kick of that
leg's OUT and footer nodes. In fe_term a shared trunk (trunk_b, trunk) feeds
the base chain (base_b, base) and one NAND2 per leg, which gates EN with its
ZQ bit and drives that leg's own two stages (nandK, legK). The footers of
fe_gain and vref_replica are gated by en_footer, because a net named en is
the EN port itself. The EN port of each cell sees only its first stage (36,
26 and 22 fins). The following table gives the final stages.

===============  ==========  ======  ======================================
Net              Load (fF)   Stages  Final stage, wake / other device (fins)
===============  ==========  ======  ======================================
fe_term enb0     520         5       NMOS 1168 / PMOS 584
fe_term en0      440         4       PMOS 992 / NMOS 496
fe_term enb5     245         5       NMOS 552 / PMOS 276
fe_term en5      210         4       PMOS 472 / NMOS 236
fe_gain enb      164         3       NMOS 372 / PMOS 184
fe_gain          131         4       PMOS 296 / NMOS 148
en_footer
vref_replica     30          3       NMOS 68 / PMOS 32
enb
vref_replica     24          2       PMOS 56 / NMOS 28
en_footer
===============  ==========  ======  ======================================

Legs 1 to 4 scale with their units from leg 5. The settling figures below
come from ``benches/enable_fe.sp``: the DQ front end as in the lane top with
a 4 fF stand-in for each sampler input pair and the VREF tap, ZQ code 14 at
every corner, the far end holding a long high through 40 Ohm and a 200 fF
pad, and EN stepped with a 20 ps edge through 200 Ohm after an operating
point with EN low. A net is settled from the last instant it lies outside
2% of VDD around its rail (enable nets) or 1 mV around its final value
(outputs), counted from EN crossing mid-rail. Before the change the footers
of fe_gain and vref_replica were gated by EN itself, and EN crossed mid-rail
15 to 20 ps later under their load. The runs are not kept in runs/.

The following table gives the settling time in ps and the current with EN
low, before the change and after it.

===============================  ======  ======  ======  ======  ======  ======
Figure                           tt      tt      ss      ss      ff      ff
                                 before  after   before  after   before  after
===============================  ======  ======  ======  ======  ======  ======
fe_term enable nets, worst       5407    51      6349    66      4904    41
fe_gain enb                      2231    39      2560    50      2056    32
fe_gain footer gates             233     50      182     64      337     40
vref_replica enb                 406     38      466     48      379     31
vref_replica footer gate         233     36      182     45      337     29
fe_term OUT                      4272    124     5746    163     3088    102
fe_gain OUT                      891     43      6559    190     796     36
VREF                             1452    1475    2295    2320    920     942
fe_term, EN low (uA)             1.00    0.99    11.1    11.8    0.044   0.071
fe_gain, EN low (uA)             3.97    3.97    42.5    42.6    0.174   0.178
vref_replica, EN low (uA)        0.180   0.177   2.40    2.39    0.001   0.001
===============================  ======  ======  ======  ======  ======  ======

VREF is held near VDD by its tap in idle and falls on the footer, which was
gated by EN directly and is now two stages behind it, so VREF settles 21 to
25 ps later after EN. With EN high every enable net sits at its rail, as
before, so the devices that are on are the same. ``benches/fe_rin.sp`` and
``benches/fe_stage.sp`` at the codes of section 5 give the same Rin, chords,
A1, A2 and levels within 0.1%. The largest move is A1 at ss (0.2152 to
0.2150), because the old 2-fin driver left enb0 2.1 mV above VSS at ss
against the header's gate leakage.

The header and footer gates no longer follow the kicks of their own nodes,
which changes the cells' fast response slightly. The sampler bench at tt
gives offsets 0.5 to 1.5 mV lower on most seeds (worst 12.1 mV before,
10.9 mV after) and an aperture offset of 3.99 ps against 4.07 ps, with the
resolve time and the demux slack unchanged. The cause was not isolated by a
separate run. The model bench at tt gives an idle current of 49.5 uA before
and after and a VREF settling time of 1.279 ns before and 1.299 ns after,
which sets the wake-up time.

8. Limits
---------

The following points are open.

- The code range leaves 1.8 codes at ss (crossing 26.23, highest allowed
  pick 28) and 0.9 code at ff (crossing 2.89, lowest allowed pick 3).
  Comparator offset moves the pick by up to one code, and the seeds leave
  0.42 code at ss and 0.52 code at ff.
- At ss_rc_low the tap lies within 0.03 code of a code boundary, so the
  pick there can be either neighbour.
- The figures of section 5 come from the 305-unit base leg, at the codes
  that base picked (14, 27, 4, 23 and 9), and were not run again with
  312 units.
- The PMOS saturation margin at ss is 4.5 mV on a long low.
- An operating point of these cells with gmin and source stepping off
  converges only from nodesets on the enable nets (the enable operating
  point note gives the rule). The buffer nets of section 7 need them too
  (trunk_b, base_b, footer_b and nandK as enb, trunk, base, en_footer and
  legK as en), and the zq bench's rule does not name them yet.
