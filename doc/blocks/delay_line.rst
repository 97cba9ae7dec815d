.. ===========================================================================
.. delay_line.rst    Strobe delay line datasheet
.. ===========================================================================

1. Design
=========

The delay line places the sampling clock of one DQ pin. It takes GCK, the
gated 5 GHz strobe clock, and returns it as CK and CKB after a delay set by
a 7-bit code. All devices are SLVT, which gave the smallest ss-to-ff delay
ratio of the three flavours (1.62, against 1.71 for LVT and 1.84 for RVT).

GCK first passes a fine stage and a buffer that drives TAP0. Fifteen coarse
stages follow, each an inverter pair with a 10-fin MOS capacitor pair on its
middle node, and the output of stage k is TAP k. A tap mux of tristate
inverters picks one of the 16 taps in two levels of four, and its output is
split into CK and CKB, each with its own predriver and 6-fin driver.

The fine stage is an inverter pair whose middle node and output each carry
seven switchable load units. A unit is a one-fin pass gate into the gates
of a one-fin NMOS and PMOS capacitor, so its node swings rail to rail when
the gate is on. Every fine step switches one unit on each node. A coarse
stage passes a rising edge through its NMOS on the middle node and its PMOS
on the output, and so does the loaded fine stage, which keeps seven fine
steps at about 2 ps less than one coarse step at ss, tt and ff alike. The
buffer after the fine stage keeps the fine loads from slowing the edge into
stage 1 and the mux.

The code is decoded by static CMOS inside the cell. Code changes are
asynchronous to the clock, so CK can carry a short or long pulse in the
cycle where the code changes.

2. Ports
========

The ports are listed in netlist order in the following table.

=========  =========  ====================================================
Port       Direction  Function
=========  =========  ====================================================
CK_IN      input      GCK, rail-to-rail 5 GHz clock
CODE6      input      coarse tap select, MSB
CODE5      input      coarse tap select
CODE4      input      coarse tap select
CODE3      input      coarse tap select, LSB
CODE2      input      fine step, weight 4
CODE1      input      fine step, weight 2
CODE0      input      fine step, weight 1
CK         output     delayed clock, same polarity as CK_IN
CKB        output     complement of CK
VDD        supply     0.665 V to 0.735 V
VSS        supply     ground
=========  =========  ====================================================

The delay grows with the code, which is 8 times the tap number
(CODE6..CODE3) plus the fine step (CODE2..CODE0).

3. Operating conditions
=======================

The benches drive and load the cell as the lane does, as listed below.

==================  ======================================================
Item                Condition
==================  ======================================================
CK_IN               5 GHz pulse with 15 ps edges, 50 Ohm, two 4-fin inverters
CK, CKB load        each an inverter of 20 NMOS and 20 PMOS fins plus 1 fF
Code inputs         static logic levels
Wire load           cwire times cscale on every internal net
==================  ======================================================

4. Results
==========

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

The following table gives schematic results. The ss and ff columns come
from the sweep deck. The tt column comes from the single-code bench at codes
0 and 127, except the step figures, which come from a sweep deck run at tt
that was stopped after codes 0 to 70. Delays
run from the 50% crossing of CK_IN to that of CK on the second rising edge.
Skew is the larger of the rising and falling CK to CKB offsets at codes 0
and 127. Duty error is the CK high time less 100 ps.

=======================  ========  ========  ========  =====================
Figure                   tt        ss        ff        Limit
=======================  ========  ========  ========  =====================
delay_0 (ps)             75.2      101.6     56.5
delay_127 (ps)           339.1     442.7     268.6
range_ps                 263.9     341.1     212.1     at least 150 at ff
step_max_ps              2.634     2.933     3.106     at most 3 at ss
step_min_ps              1.734     1.433     1.254     at least 0
skew_ps                  1.08      1.58      0.70      budget 4
duty_error_ps, code 0    0.11
duty_error_ps, code 127  3.67
rise_ps and fall_ps      11.0, 9.3
settle_ps                0.008
power_mw, code 0         0.188                         budget 0.8
power_mw, code 127       0.204                         budget 0.8
=======================  ========  ========  ========  =====================

At ss the smallest step falls at code 64, where the group select changes,
and the largest is the last fine step of a tap, because each added unit
slows the fine stage a little more than the one before. At ff the largest
steps are the tap boundaries, near 3.0 ps. One sweep of all codes took
1071 s at ss and 1217 s at ff on one CPU.

5. Benches
==========

Both benches include corner.inc and cells.inc from the run folder. The
single-code bench also includes params.inc, which sets ``code``.

=====================  =====================================================
Deck                   Figures
=====================  =====================================================
delay_sweep.sp         delay_0 to delay_127, step_max_ps, step_min_ps,
                       range_ps, skew_0_ps, skew_127_ps, skew_ps
delay_line.sp          delay_ps, settle_ps, skew_rise_ps, skew_fall_ps,
                       duty_error_ps, rise_ps, fall_ps, power_mw
=====================  =====================================================

The sweep prints no step or range when any code fails to measure, and no
skew when either end code fails. settle_ps is the delay on the seventh
rising edge less that on the second, and shows what the shorter sweep run
leaves out.

6. Open items
=============

The code is not retimed, so a code step while GCK toggles can pass one short
or long CK pulse and move the pin's divider by a strobe period against the
reference divider. Training must change CODE only with the preamble gate
shut and the line empty, and reopen the gate, with the dividers restarted
from reset, before each measurement. The training logic is not built, so the
rule is listed in ``signoff/pending``.

The code-0 delay is 101.6 ps at ss and 56.5 ps at ff, most of it in the
fine stage and buffer and in the two mux levels. It adds to E, the strobe
insertion less the data delay, which is held to 70 ps at ff, so the line
alone uses most of that budget. The step at ss is met with 0.07 ps to
spare. The sweep at tt has covered codes 0 to 70 only. The duty error grows along the chain to 3.7 ps at code 127 (tt),
which moves the falling-edge sampler against the rising one by that much.
