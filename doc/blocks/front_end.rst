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

3. Sizes
--------

The legs of fe_term are binary above a base of 305 units. Each RF half is
10.5 kOhm divided by the leg's units. The table gives each leg.

======  =====  ===============  ===========  ============
Leg     Units  Enabled by       Each RF half Switch fins
======  =====  ===============  ===========  ============
Base    305    EN               34.43 Ohm    2440 + 2440
ZQ0     9      EN and ZQ0       1166.7 Ohm   72 + 72
ZQ1     18     EN and ZQ1       583.3 Ohm    144 + 144
ZQ2     36     EN and ZQ2       291.7 Ohm    288 + 288
ZQ3     72     EN and ZQ3       145.8 Ohm    576 + 576
ZQ4     144    EN and ZQ4       72.9 Ohm     1152 + 1152
======  =====  ===============  ===========  ============

The code runs from 305 units (code 0) to 584 units (code 31). The units at
40 Ohm spread 1.64 times from ff to ss, because RF spreads with rscale and the
inverter's third of Rin spreads with gm. An LSB of 9 units covers that spread
between codes 3 and 28 with steps under 3% of Rin. The base was set so that
the crossings of ff and ss lie equally far inside that range.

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

The table gives the code that the tap selects at each condition, from
``benches/zq_sweep.sp``, with the step from the code below to it.

==========  =====  =========  =========  ==========
Condition   Code   Tap (V)    Step (%)   Crossing
==========  =====  =========  =========  ==========
tt          14     0.5168     2.18       13.99
ss          27     0.4922     1.70       27.00
ff          4      0.5418     2.78       3.66
ss_cold     23     0.4917     1.83       22.16
ff_hot      9      0.4912     2.44       8.53
==========  =====  =========  =========  ==========

The crossing is the fractional code at which the ZQ node equals the tap,
and the code is the next whole code above it. Within codes 3 to 28 every step is at most 2.79% of Rin at every
condition. The first step (code 0 to 1) is 3.01% to 3.04%, outside the range
that calibration can pick at any condition.

5. Results
----------

The figures in this section are schematic results of the decks named, each
run at the code of section 4 through ``lonar.bench.Context`` at the corner.
Rin, the chords, the span, A1 and the replica error come from
``benches/fe_rin.sp``, the off-state figures from ``benches/zq_off.sp`` and
the rest from ``benches/fe_stage.sp``. The chords use a 40 Ohm source at 0 V
and at VDD, and the span is the largest of the three points over the
smallest, less one. The saturation margin is Vds less the model's
saturation voltage for the base leg, at the level where that device carries
the line current. Those runs are not kept in runs/.

The following table gives the figures at each condition.

=============================  =======  =======  =======  =======  =======
Figure                         tt       ss       ff       ss_cold  ff_hot
=============================  =======  =======  =======  =======  =======
Code                           14       27       4        23       9
Rin small-signal (Ohm)         40.03    40.28    39.56    39.46    39.54
Chord, high level (Ohm)        40.32    40.33    39.95    39.73    39.76
Chord, low level (Ohm)         40.90    41.50    40.17    40.62    40.38
Span of the three points (%)   2.20     3.04     1.55     2.92     2.13
A1                             0.329    0.215    0.421    0.443    0.270
A2 (fe_gain)                   25.7     13.6     43.5     27.5     18.1
Tap swing over pad swing       0.391    0.453    0.338    0.403    0.415
Replica error (%)              0.000    0.000    0.000    0.000    0.000
Trip point (V)                 0.3320   0.3179   0.3471   0.3168   0.3165
VREF (V)                       0.3320   0.3178   0.3471   0.3168   0.3160
PMOS margin (mV)               47       4.5      76       66       14
NMOS margin (mV)               81       80       76       98       62
Header drop, peak (mV)         5.1      5.2      5.4      4.3      5.2
Footer drop, peak (mV)         5.4      5.2      5.9      4.6      5.6
fe_term power (mW)             2.81     2.47     3.38     2.01     2.90
fe_gain power (mW)             0.55     0.50     0.69     0.33     0.72
vref_replica power (mW)        0.155    0.106    0.239    0.087    0.177
Reference current, EN low (uA) 0.141    2.62     0.049    0.019    4.98
OUT with EN low (mV)           3.7      22       0.2      0.1      17
=============================  =======  =======  =======  =======  =======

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

7. Limits
---------

The following points are open.

- The code range leaves 1.0 code at ss (crossing 27.00, highest allowed
  pick 28) and 1.7 codes at ff (crossing 3.66, lowest allowed pick 3).
  Comparator offset can move the pick by one code.
- At tt and ss the tap lies within 0.01 code of a code boundary, so the pick
  there can be either neighbour.
- The PMOS saturation margin at ss is 4.5 mV on a long low.
- An operating point of these cells with gmin and source stepping off
  converges only from nodesets on the enable nets (the enable operating
  point note gives the rule).
