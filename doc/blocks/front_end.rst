.. ===========================================================================
.. front_end.rst    Termination front end, gain stage and replicas
.. ===========================================================================

Termination front end
=====================

1. Design
---------

fe_term terminates the line with a shunt-feedback inverter. The pad drives
the gates of an SLVT inverter whose output returns to the pad through RF, so
the stage self-biases at its trip point V_T and presents Rin = (RF + ro)/(1 +
gm ro) to the line with no resistor to a rail. The stage is split into legs,
and the ZQ code enables legs to scale gm, so Rin follows about the inverse
of the enabled units.

Every inverter of the data path and both replicas are built from one unit.
A unit is one NMOS and one PMOS SLVT fin (trip point near 0.33 V), a PMOS
header of 20 fins and an NMOS footer of 16 fins. In fe_term each unit also
carries an RF slice, a 3800 Ohm resistor in series with a one-fin
transmission gate. A disabled leg opens its header, its footer and its
transmission gate, so it leaves no path from the pad or OUT to either rail.
34 Ohm of RF is shared by all legs and is not switched. The transmission
gates sit at the same overdrive as the inverter devices, so their
conductance tracks gm over the corners and A1 holds at the calibrated code.

fe_gain is one unit-inverter stage of 40 units with fixed feedback (100 Ohm
and an 8-fin transmission gate held on by EN). Its input loads OUT of
fe_term with about 190 Ohm. vref_replica is a stage of 24 units with its
input tied to its output and 1 pF of decoupling, so VREF equals V_T.
zq_replica holds line-for-line copies of fe_term and fe_gain, so its pad sees
the same Rin as fe_term at the same code. EN low turns off every leg of each
cell, base legs included.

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

The legs of fe_term are binary above a base of 110 units. The table gives
the units of each leg.

======  =====  ====================  =========
Leg     Units  Enabled by            RF slice
======  =====  ====================  =========
Base    110    EN                    34.5 Ohm
ZQ0     7      EN and ZQ0            543 Ohm
ZQ1     14     EN and ZQ1            271 Ohm
ZQ2     28     EN and ZQ2            136 Ohm
ZQ3     56     EN and ZQ3            67.9 Ohm
ZQ4     112    EN and ZQ4            33.9 Ohm
======  =====  ====================  =========

The code therefore runs from 110 units (code 0) to 327 units (code 31). A
binary search with five bits cannot give both the range and 2% steps over
these corners. The range was kept, and the steps are 2.2% to 4.9% of Rin at
40 Ohm. The ZQ range note gives the numbers.

4. Calibration
--------------

The ZQ node of zq_replica sits at the high data level, so it measures the
chord resistance there, which is 17% to 28% above the small-signal Rin. The
comparator tap on INN is VREF + 0.556 (VDD - VREF), from a 300 kOhm divider
(133.2 kOhm to VDD, 166.8 kOhm to VREF) decoupled by 2 pF. The ratio equals
a chord of 50.1 Ohm, which is 40 Ohm times the chord gap at tt (1.230) and
half of the tt step (3.42%). The search must settle on the lowest code whose
ZQ node is below the tap, that is the first code at which the comparator
output (high when INP is above INN) goes low.

The table gives the code that this tap selects and the tap voltage, from the
zq_sweep testbench.

==========  =====  =========  =======  ===================
Condition   Code   Tap (V)    VREF     Rin small-signal
==========  =====  =========  =======  ===================
tt          13     0.5367     0.3323   40.14 Ohm (+0.3%)
ss          24     0.5110     0.3182   42.10 Ohm (+5.2%)
ff          5      0.5629     0.3473   38.99 Ohm (-2.5%)
ss_cold     20     0.5106     0.3172   38.52 Ohm (-3.7%)
ff_hot      10     0.5102     0.3163   41.33 Ohm (+3.3%)
==========  =====  =========  =======  ===================

Near the centre the error is within 1%. Away from tt it grows, because the
chord gap moves from 1.17 to 1.28 over the conditions and the step from 2.2%
to 4.9%, while the tap ratio is one fixed number.

5. Results
----------

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

The table gives the figures at the code of section 4. Rin, the chords, A1 and
the replica error are from the fe_rin testbench, and the rest from the
fe_stage testbench. The chords use a 40 Ohm source at 0 V and at VDD. The
saturation margin is Vds less the model's saturation voltage, for the base
leg at the level where that device carries the line current.

=========================  =======  =======  =======  =======  =======
Figure                     tt       ss       ff       ss_cold  ff_hot
=========================  =======  =======  =======  =======  =======
Rin small-signal (Ohm)     40.14    42.10    38.99    38.52    41.33
Chord, high level (Ohm)    49.38    49.64    49.85    48.80    48.54
Chord, low level (Ohm)     51.38    55.24    48.41    52.02    50.50
A1                         0.996    0.981    0.973    1.194    0.814
A2                         3.11     2.75     3.42     3.53     2.79
Replica error (%)          0.000    0.000    0.000    0.000    0.000
Trip point (V)             0.3320   0.3181   0.3471   0.3168   0.3168
Line current, high (mA)    4.12     3.87     4.32     3.92     3.93
PMOS margin (mV)           -113     -153     -91      -88      -128
NMOS margin (mV)           -96      -90      -112     -80      -91
Header drop, peak (mV)     6.7      6.5      7.4      5.7      6.9
Footer drop, peak (mV)     7.2      6.8      8.3      6.1      7.6
fe_term power (mW)         1.44     1.29     1.64     1.23     1.42
fe_gain power (mW)         0.198    0.142    0.288    0.121    0.241
vref_replica power (mW)    0.155    0.106    0.239    0.087    0.177
=========================  =======  =======  =======  =======  =======

VREF matches the trip point of fe_term within 0.25 mV at tt, ss, ff and
ss_cold. At ff_hot it is 0.8 mV low, worth about 0.5% of Rin. The
cause was not traced.

With no channel between the source and the pad, every single bit settles.
fe_gain's output then sits at 0.10 V and 0.58 V at tt, and at 0.11 V and
0.54 V at ss, so fe_gain limits on full-size data.

Power is the average over a 16-bit pattern at 10 Gb/s from a 40 Ohm source
with 15 ps edges and a 200 fF pad, and fe_term's figure includes the current
it sources into the line. With EN low the 40 Ohm reference resistor on
zq_replica carries 0.055 uA at ff, 0.82 uA at tt and 7.3 uA at ss (zq_off
testbench), which is leakage only.

The replica error is zero because zq_replica holds the same netlist as
fe_term and fe_gain with the same 4 fF stand-in for the sampler inputs. Any
edit to fe_term.sp or fe_gain.sp must be copied into zq_replica.sp.

6. Rin over the code
--------------------

The three tables below come from a sweep of all 32 codes on the circuit of
the fe_rin testbench. The first gives the small-signal Rin in Ohm.

====  =======  =======  =======  =======  =======
Code  tt       ss       ff       ss_cold  ff_hot 
====  =======  =======  =======  =======  =======
0     73.26    103.76   51.69    88.26    67.04  
1     68.83    97.60    48.51    82.85    63.06  
2     64.91    92.15    45.71    78.06    59.53  
3     61.42    87.28    43.22    73.80    56.39  
4     58.29    82.92    40.99    69.99    53.57  
5     55.47    78.98    38.99    66.55    51.03  
6     52.92    75.41    37.18    63.44    48.73  
7     50.60    72.15    35.53    60.61    46.63  
8     48.48    69.18    34.03    58.02    44.71  
9     46.53    66.45    32.65    55.66    42.95  
10    44.74    63.93    31.38    53.47    41.33  
11    43.09    61.60    30.21    51.46    39.83  
12    41.56    59.44    29.13    49.60    38.45  
13    40.14    57.44    28.13    47.87    37.16  
14    38.82    55.57    27.19    46.26    35.96  
15    37.58    53.82    26.32    44.75    34.83  
16    36.42    52.19    25.50    43.34    33.78  
17    35.34    50.65    24.74    42.03    32.80  
18    34.32    49.21    24.02    40.79    31.87  
19    33.36    47.85    23.35    39.62    31.00  
20    32.46    46.57    22.71    38.52    30.18  
21    31.60    45.36    22.11    37.48    29.40  
22    30.80    44.21    21.55    36.50    28.67  
23    30.03    43.13    21.01    35.57    27.97  
24    29.31    42.10    20.50    34.69    27.31  
25    28.62    41.12    20.02    33.85    26.68  
26    27.96    40.18    19.56    33.06    26.08  
27    27.34    39.29    19.12    32.30    25.51  
28    26.74    38.45    18.70    31.57    24.97  
29    26.17    37.64    18.30    30.88    24.45  
30    25.63    36.86    17.92    30.22    23.96  
31    25.11    36.12    17.56    29.59    23.48  
====  =======  =======  =======  =======  =======

The next table gives the chord at the high level in Ohm.

====  =======  =======  =======  =======  =======
Code  tt       ss       ff       ss_cold  ff_hot 
====  =======  =======  =======  =======  =======
0     91.76    123.59   66.89    112.72   79.81  
1     86.04    116.13   62.63    105.73   74.95  
2     80.99    109.53   58.87    99.55    70.65  
3     76.51    103.64   55.53    94.06    66.82  
4     72.49    98.36    52.54    89.15    63.38  
5     68.88    93.61    49.85    84.72    60.29  
6     65.61    89.30    47.42    80.72    57.49  
7     62.65    85.38    45.22    77.08    54.95  
8     59.94    81.80    43.21    73.76    52.62  
9     57.47    78.52    41.37    70.72    50.49  
10    55.20    75.50    39.69    67.92    48.54  
11    53.10    72.71    38.13    65.34    46.73  
12    51.17    70.13    36.70    62.95    45.06  
13    49.38    67.74    35.37    60.73    43.52  
14    47.71    65.52    34.14    58.67    42.08  
15    46.16    63.44    32.99    56.75    40.74  
16    44.71    61.50    31.92    54.95    39.48  
17    43.36    59.69    30.92    53.27    38.31  
18    42.09    57.98    29.98    51.69    37.21  
19    40.89    56.38    29.10    50.20    36.18  
20    39.77    54.88    28.27    48.80    35.20  
21    38.72    53.45    27.49    47.48    34.29  
22    37.72    52.11    26.75    46.23    33.42  
23    36.78    50.84    26.06    45.04    32.60  
24    35.88    49.64    25.40    43.92    31.82  
25    35.04    48.50    24.78    42.86    31.09  
26    34.23    47.41    24.19    41.85    30.39  
27    33.47    46.38    23.63    40.88    29.72  
28    32.74    45.40    23.09    39.97    29.09  
29    32.05    44.47    22.58    39.09    28.49  
30    31.39    43.57    22.10    38.26    27.91  
31    30.76    42.72    21.64    37.46    27.36  
====  =======  =======  =======  =======  =======

The last table gives the chord at the low level in Ohm.

====  =======  =======  =======  =======  =======
Code  tt       ss       ff       ss_cold  ff_hot 
====  =======  =======  =======  =======  =======
0     95.49    134.91   65.45    118.08   82.97  
1     89.62    127.16   61.18    110.94   77.97  
2     84.41    120.25   57.42    104.62   73.53  
3     79.77    114.06   54.08    98.98    69.57  
4     75.60    108.48   51.10    93.92    66.00  
5     71.84    103.42   48.41    89.36    62.79  
6     68.43    98.81    45.99    85.22    59.87  
7     65.33    94.60    43.80    81.46    57.21  
8     62.50    90.73    41.80    78.02    54.78  
9     59.91    87.18    39.97    74.87    52.55  
10    57.52    83.89    38.30    71.96    50.50  
11    55.31    80.85    36.76    69.28    48.61  
12    53.27    78.02    35.35    66.80    46.85  
13    51.38    75.39    34.04    64.49    45.23  
14    49.62    72.94    32.82    62.34    43.71  
15    47.98    70.65    31.69    60.34    42.30  
16    46.45    68.50    30.64    58.46    40.98  
17    45.02    66.48    29.66    56.70    39.75  
18    43.67    64.59    28.75    55.05    38.59  
19    42.41    62.80    27.89    53.49    37.50  
20    41.22    61.12    27.08    52.02    36.47  
21    40.10    59.52    26.32    50.64    35.50  
22    39.04    58.02    25.61    49.33    34.59  
23    38.04    56.59    24.94    48.08    33.72  
24    37.09    55.24    24.30    46.90    32.90  
25    36.19    53.95    23.70    45.78    32.13  
26    35.34    52.73    23.13    44.72    31.39  
27    34.53    51.56    22.59    43.70    30.69  
28    33.76    50.45    22.07    42.73    30.02  
29    33.02    49.39    21.58    41.81    29.38  
30    32.32    48.38    21.12    40.92    28.77  
31    31.65    47.41    20.67    40.08    28.19  
====  =======  =======  =======  =======  =======

The zq_sweep testbench prints the ZQ node for every code. At tt it runs from
0.5883 V (code 0) to 0.4920 V (code 31), and at ss from 0.5807 V to
0.4971 V.

7. Limits
---------

The following figures miss the requirements.

- Both chords sit 21% to 38% above 40 Ohm at the calibrated code, outside
  the specification's 36 to 44 Ohm. The SLVT inverter compresses at the data
  levels, as the chord gap note describes.
- Both devices of fe_term are in triode at the data levels at every
  condition (negative margins above). At ss the NMOS needs about 90 mV more
  Vds, that is an output swing near 40 mV instead of 130 mV.
- The ZQ step at 40 Ohm is 2.2% to 4.9%, above 2%.
- A1 is 1.19 at ss_cold and 0.81 at ff_hot, outside 0.9 to 1.1. It is inside
  at tt, ss and ff.
