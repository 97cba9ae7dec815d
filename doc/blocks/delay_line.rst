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
the gate is on. A one-fin NMOS holds the unit's load node at VSS while the
pass gate is off, so no node of the cell floats at any code. Every fine
step switches one unit on each node. A coarse stage passes a rising edge
through its NMOS on the middle node and its PMOS on the output, and so does
the loaded fine stage, which keeps seven fine steps below one coarse step at
ss, tt and ff alike. The fine stage's first inverter is 7 fins and its
second 4 fins. The buffer after the fine stage keeps the fine loads from
slowing the edge into stage 1 and the mux.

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

The delay bench drives and loads the cell as the lane does, as listed below.

==================  ======================================================
Item                Condition
==================  ======================================================
CK_IN               5 GHz pulse with 15 ps edges, 50 Ohm, two 4-fin inverters
CK, CKB load        two samplers (CK and CKB of each) and two dividers
Code inputs         logic levels through 200 Ohm with 10 ps edges
Sampler inputs      VREF at VDD/2 through 250 Ohm, IN 100 mV above it
Wire load           cwire times cscale on every internal net
==================  ======================================================

4. Results
==========

The delay bench (``python3 -m lonar.delay``, the command bench ``delay``)
measures every code in one transient. The strobe runs at 5 GHz from DC at
code 0, and the code steps to the next value 150 ps before a rising edge
of the source. Within a tap the code steps every period. Before a tap change
the bench waits until the last edge has left the line, because the mux
would cut it. Each delay runs from the 50% crossing of CK_IN to that of CK,
and each CK edge is found within a window around the previous code's
delay. A code whose edge is missing or leaves the line after the next tap
change fails the bench. The skew is CKB falling less CK rising.

The duty-cycle error of the strobe chain, from the pads through fe_term and
fe_gain on each leg, strobe_amp, preamble_gate and the line at code 0 to
CK, is half of CK's high time less its low time. It is run without mismatch
and for 20 fixed seeds with a threshold draw on every FinFET of the chain.

The following table gives the schematic results of the delay bench. The
limits are the specification's. The ss column comes from ``signoff sim signoff/lonar.toml delay --corner ss``
with two workers, and the tt column from ``python3 -m lonar.delay --corner
tt`` with one worker. Both ran with the code stepped only 80 ps ahead of
its edge and with the strobe_amp that shared one header and footer between its
input inverters. At ff the chain deck found no operating point (gmin,
source and transient stepping all failed), so the bench exited without
figures. The ff column holds the stepped sweep of that same run, read with
the bench's own measurement code.

=========================================  ========  ========  ========  =====================
Figure                                     tt        ss        ff        Limit
=========================================  ========  ========  ========  =====================
insertion_ps, code 0                       72.6      97.5      54.5
range_ps                                   263.5     341.5     211.6     at least 150 at ff
step_max_ps                                3.73      3.31      3.51      at most 3 at ss
step_min_ps                                1.72      1.45      1.13      at least 0
ckb_skew_worst_ps                          0.05      0.30      0.33
duty_error_nominal_ps                      1.21      2.23      none
duty_error_worst_ps, 20 seeds              3.78      6.55      none      budget 4
strobe_amp_power_uw, in the chain          22.7      25.3      none
cpu_minutes                                22.0      20.0      none
=========================================  ========  ========  ========  =====================

At tt and ff the largest step is the change from group 2 to group 3 (code
95 to 96). At ss the largest steps are the first fine step of each tap in group 3
(codes 97, 105, 113 and 121, 3.21 to 3.31 ps), each after a small step into
the tap (1.45 to 1.57 ps). Both patterns sit at the codes where the stepped
run changes tap or group, and the fine steps inside a tap stay below
2.91 ps at ss.

With the code stepped 150 ps ahead of its edge, as the bench now does, the
sweep alone at ss (``lonar.delay.run_sweep``, outside signoff, 12.1 CPU
minutes) gave a largest step of 3.25 ps at the change from group 2 to
group 3 (code 96) and 3.05 ps at the change from group 0 to group 1 (code
32). Every other step lies between 1.88 and 2.91 ps, and the range is
341.4 ps. The larger steps after each tap change in group 3 were therefore
an effect of the 80 ps lead, in which the 1-fin code decode had not
settled. The group changes remain above the 3 ps limit at ss. The seeds' duty-cycle errors run from -1.07 to 3.78 ps at tt
and from -1.89 to 6.55 ps at ss.

5. Benches
==========

The delay bench prints ``delay_code_N_ps`` for every code, ``step_max_ps``,
``step_min_ps``, ``range_ps``, ``insertion_ps`` (code 0),
``ckb_skew_worst_ps``, ``duty_error_seed_N_ps`` for seeds 1 to 20,
``duty_error_worst_ps`` (largest magnitude), ``duty_error_nominal_ps``,
``strobe_amp_power_uw``, the strobe_amp current and outputs with EN low, and
``cpu_minutes``. ``lonar.delay.nodesets(path, code, vdd)`` gives the
``.nodeset`` lines of a delay_line instance at a code with CK_IN low, which
the lane deck uses.

``benches/delay_line.sp`` still measures one code on its own with a lighter
load (an inverter of 20 fins on each output). The lane uses it to bisect for
its code.

6. Open items
=============

The code is not retimed, so a code step while GCK toggles can pass one short
or long CK pulse and move the pin's divider by a strobe period against the
reference divider. Training must change CODE only with the preamble gate
shut and the line empty, and reopen the gate, with the dividers restarted
from reset, before each measurement. The training logic is not built, so the
rule is listed in ``signoff/pending``.

A deck of the line alone reaches its operating point from the nodesets
without gmin or source stepping at tt, but not at ss, where the coarse
stages' MOS capacitors still give a singular pivot. The delay bench lets
ngspice step for its operating points.

The step row at ss is not met. Its best figure is 3.25 ps, at the change
from group 2 to group 3, with 3.05 ps at the change from group 0 to group 1.
Three sizings of the fine stage were run (see the note on the load hold
device), and at 7 fins the fine steps themselves stay below 2.91 ps at ss.
The group changes need their own fix in the mux.

The duty-cycle error of the strobe chain at ss misses the 4 ps budget (see
the note on the strobe chain duty cycle). fe_term and fe_gain are being
redesigned, so the chain must be run again on the new cells.

The bench costs about 20 CPU minutes per corner, against the 4 minutes that
the plan allows. The stepped sweep alone takes about 15 of them, because
the real load doubles the devices of the line, and each of the 20 seeds
costs about 20 s.
