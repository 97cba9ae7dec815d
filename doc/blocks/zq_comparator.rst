.. ===========================================================================
.. zq_comparator.rst    ZQ comparator, StrongARM with SR latch
.. ===========================================================================

zq_comparator
=============

1. Design
---------

The ZQ comparator decides, on each rising CK edge, whether the ZQ node on INP
lies above the reference tap on INN. A StrongARM with a 300-fin LVT input
pair and a 2-fin RVT tail integrates the difference, and cross-coupled RVT
pairs (64-fin NMOS, 8-fin PMOS) regenerate it. While CK is low, the outputs
SET_N and RESET_N and the drains of the pair are precharged to VDD, so no
decision leaves memory. Each output drives one inverter, and the two
inverters set and reset a NOR latch that holds OUT through the precharge
phase. OUT is high when INP is above INN.

Each input passes through 2 kOhm in series, with 1 pF to VSS at the gate.
The pair draws a few fC from its gates when the tail falls, and the local
capacitors supply that charge on both sides alike. The offset therefore does
not depend on the impedance behind INP (about 20 Ohm at the ZQ node) or INN
(a tap of about 100 kOhm with its decoupling capacitor).

The input pair sets most of the offset, with 0.58 mV sigma. The rest comes
mainly from the regeneration NMOS, whose mismatch reaches the input divided
by the gain of about 5 ahead of regeneration. With CK low the tail is off and
the cell draws only leakage.

2. Ports
--------

The ports follow the cell rules.

=====  =========  =========================================================
Port   Direction  Function
=====  =========  =========================================================
INP    in         ZQ node of zq_replica and the 40 Ohm reference resistor
INN    in         decoupled tap between VREF and VDD
CK     in         rail-to-rail clock from the logic, fires on the rising edge
OUT    out        high when INP > INN, held until the next decision
VDD    supply     receiver supply
VSS    supply     ground
=====  =========  =========================================================

3. Operation
------------

CK drives the tail and the four precharge PMOS directly (10 fins of gate).
OUT settles within the decision time of section 5 after the rising CK edge,
and it holds while CK is low, so the logic can sample it on the falling edge
or at any later time before the next rising edge. The testbench clocks the
cell at 100 MHz with a 50% duty cycle.

The input filter has a time constant of 2 ns times rscale times cscale
(2.5 ns at ss). The ZQ search must let INP settle for at least 15 ns after
each code step before it clocks the comparator.

In mission mode CK is held low and zq_replica is off, so INP is pulled to
VDD through the 40 Ohm resistor. The cell then draws the leakage of
section 5.

4. INN tap and kickback
-----------------------

INN must be decoupled by at least 10 pF. The gate charge of the pair changes
between the precharge and evaluation states, and the tap returns it only
through its own resistance, so the tap voltage at the decision differs from
its unloaded value. The error is positive (INN reads high). By charge
balance it grows with the fraction of the period that CK is high and falls
inversely with the decoupling capacitance, and the 20 pF run at ff gives half
the 10 pF value.

The following table gives the tap error for a tap of 200 kOhm to VDD and
200 kOhm to VREF (100 kOhm Thevenin) with CK at 100 MHz and 50% duty cycle.

===================  ========  ========  ========
Decoupling           tt        ss        ff
===================  ========  ========  ========
10 pF (mV)           0.22      0.15      0.34
20 pF (mV)                               0.17
===================  ========  ========  ========

With CK held low between single comparisons, the error would reduce to the
step on INN between the CK edge and the decision. The bench measures that
step as under 0.04 mV at every corner, because the local capacitors supply
the fast part of the charge.

5. Results
----------

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

The figures below come from ``benches/zq_comparator.sp`` on the schematic at
each corner. The offset is the INP - INN that flips OUT, found for each of
20 seeds. The error adds the tap error at 10 pF to each seed's offset, and
the percentage refers it to 40 Ohm with the slope of 2.1 mV/Ohm that the ZQ
node has at ss. The specification's limit is 3%.

=================================  ======  ======  ======
Figure                             tt      ss      ff
=================================  ======  ======  ======
INN level (mV)                     518.6   494.6   543.1
Offset, worst seed (mV)            1.59    1.74    1.46
Offset, sigma (mV)                 0.67    0.74    0.64
Offset, mean (mV)                  -0.05   0.06    -0.02
Tap error at 10 pF (mV)            0.22    0.15    0.34
Error, worst seed (mV)             1.64    1.75    1.72
Error, worst seed (% of 40 Ohm)    1.96    2.08    2.05
Decision time at 1 mV (ps)         504     695     353
INN peak excursion (mV)            0.61    0.44    0.85
Leakage, INP at ZQ level (nA)      0.67    4.03    0.68
Leakage, mission mode (nA)         0.55    3.82    0.66
Leakage, mission mode (nW)         0.38    2.54    0.49
=================================  ======  ======  ======

Seed 6 has the largest offset at every corner (-1.59, -1.74 and -1.46 mV).
Once the positive tap error is added, seed 14 is the worst (+1.64, +1.75 and
+1.72 mV).

The row zq_comparator is held by the zq bench, which measures the offset
of each seed in the calibration loop itself, with the real tap and its own
draws (ZQ calibration datasheet, section 5). Its draws differ from this
testbench's, so the two sets of figures do not match seed for seed.

6. Testbench
------------

``benches/zq_comparator.sp`` takes its corner from ``corner.inc`` and the
cell from ``cells.inc``. The bench has the following parts:

- VREF from a 2-fin SLVT inverter tied input to output, with 1 pF.
- The INN tap of section 4, with an unloaded copy that gives the reference
  level. INN is switched between the tap and a stiff source with ``alter``.
- INP from a source through 20 Ohm, the Thevenin resistance of the ZQ node.
- CK from a 50 ps pulse through 100 Ohm, and a 2-fin RVT inverter on OUT.

Leakage is the sum of the currents into VDD, INP and INN with CK low, taken
from a short transient that starts from the DC solution. The decision time
runs from CK to OUT at half VDD, for INP 1 mV above and then 1 mV below a
stiff INN, and the slower of the two edges is given.

The tap error is INN at the StrongARM decision (the first of SET_N and
RESET_N crossing half VDD) less the mean of INN over the cycle before it,
plus the DC drop from gate leakage. The tap takes microseconds to settle, and
in periodic steady state no net charge enters the gates over a cycle, so this
is taken as the error of a long run.

For the offset, every transistor gets a DELVTRAND drawn from ngspice's
Gaussian generator after ``setseed`` with seeds 1 to 20, with sigma equal to
7.07 mV / sqrt(nfin x nf). A bisection of ten steps over -6 to +6 mV
resolves 12 mV / 1024, and each trial is one CK edge from the precharged
state with OUT low. A trial that stops early or a seed outside the range is
printed as an error, and the summary figures are then withheld.

The bench sets ``rshunt`` to 1 TOhm, and to 10 GOhm for the offset search,
because at ff some nodes float on femtoamperes and the transient operating
point failed for some mismatch draws. The shunt adds about 10 pA to the
leakage figures.

The deck prints the following figures, each as ``name = number``.

=======================  ==================================================
Figure                   Meaning
=======================  ==================================================
vcm_mv                   unloaded tap level, used as INN and INP centre
leak_idle_na             leakage with CK low and INP at the tap level
leak_mission_na          leakage with CK low and INP at VDD
leak_mission_nw          the same as power
decision_ps              CK to OUT at 1 mV, slower edge
kick_step_mv             INN step between the CK edge and the decision
kick_error_mv            tap error at the decision, signed
kick_peak_mv             largest INN excursion from the unloaded tap
offset_mv_seedN          offset of seed N (N = 1 to 20), signed
offset_worst_mv          largest offset magnitude
offset_mean_mv           mean offset
offset_sigma_mv          standard deviation of the offsets
error_worst_mv           largest magnitude of offset plus tap error
comparator_error_pct     error_worst_mv over 2.1 mV/Ohm, in % of 40 Ohm
=======================  ==================================================

7. Limits
---------

The tap error is derived from one cycle rather than a run to steady state.
It was measured for a 50% duty cycle and for 10 pF (20 pF at ff only). The
crossings (ss at -40 C, ff at 0.665 V and 105 C) were not run. The testbench
stands in for zq_replica with a source and 20 Ohm, and for vref_replica with
a 2-fin inverter.
