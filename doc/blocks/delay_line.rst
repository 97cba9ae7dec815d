.. ===========================================================================
.. delay_line.rst    Strobe delay line datasheet
.. ===========================================================================

1. Design
=========

The delay line places the sampling clock of one DQ pin. It takes GCK, the
gated 5 GHz strobe clock, and returns it as CK and CKB after a delay set by
a 7-bit code. All devices are SLVT, which gave the smallest ss-to-ff delay
ratio of the three flavours (1.62, against 1.71 for LVT and 1.84 for RVT).

GCK first passes a 7-fin input inverter, a fine stage and a single inverter
that drives TAP0. Fifteen coarse stages follow, each an inverter pair with
a 5-fin NMOS and a 4-fin PMOS capacitor on its middle node, and the output
of stage k is TAP k. The second inverter of a stage is 3 fins and drives the
next stage and one tap input. A tap mux of tristate inverters picks one of
the 16 taps in two levels of four, and its output is split into CK and CKB,
each with its own predriver and 6-fin driver.

The fine stage is an inverter pair of 21 and 12 fins whose middle node and
output each carry seven switchable load units. A unit is a 3-fin pass gate
into the gates of a 4-fin NMOS and PMOS capacitor, so its node swings rail
to rail when the gate is on. A one-fin NMOS holds the unit's load node at
VSS while the pass gate is off, so no node of the cell floats at any code.
Every fine step switches one unit on each node, so an edge passes an NMOS
and a PMOS as in a coarse stage. Every local net carries a wire capacitor,
and a fine step switches two of them. The unit loads are sized so that the
wire is about as large a share of a fine step as of a coarse step, and the
ratio of the fine step to the coarse step then stays near 0.12 when the
wire load doubles (see the note on fine-step tracking with doubled wires).
The input inverter keeps the fine stage's 21-fin input off GCK, which
drives eight lines, and loads GCK as the former 7-fin fine input did. The
inverter after the fine stage keeps the fine loads from slowing the edge
into stage 1 and the mux.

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

The sweep runs as four transients of 32 codes, one per worker, each from
the DC state at its first code with the strobe started two periods ahead of
the first measured edge. The line's delay at a fixed code settles at the
third edge from DC (97.758 ps at code 0 at ss, against 99.70 and 98.19 ps
for the first two edges). The first window of each part comes from the
first edge of its run, because the delay may exceed a period. A tap change
waits for the last measured edge to leave the line, as bounded by
120 ps + 2.9 ps per code, which lies 22 ps or more above every delay
recorded at ss and at the crossings. A run ends 60 ps after the last
measured edge's bound, counted from its source edge. Every run uses a largest time step of 2 ps and a
relative tolerance of 1e-2. The chain's operating point starts from the
chain's known DC state at the corner (see the note on the delay bench
decks without stepping), each seed starts from the operating point of the
run without mismatch, and each seed run stops 25 ps after the CK fall that
the run without mismatch measures.

The delay bench was run at each corner with the specification's wire
load of 0.15 fF and with doubled wires (``LONAR_CWIRE=0.30``) by
``make wires`` (``runs/wires_table.rst``). The following table gives the
figures in ps, with b the tap-change step and f the mean fine step of the
tap before it. The mean of f over the coarse step, r, is from the stepped
sweeps of the note on fine-step tracking with doubled wires, which gave
the same steps and ranges.

======  =========  ========  ========  ========  ========  ======
Corner  Wire load  step_max  step_min  min b/f   range     r
======  =========  ========  ========  ========  ========  ======
tt      0.15 fF    2.05      1.19      1.20      194.9     0.121
tt      0.30 fF    2.45      1.07      0.80      219.0     0.122
ss      0.15 fF    2.92      1.30      0.65      251.6     0.124
ss      0.30 fF    3.76      1.53      0.69      291.9     0.124
ff      0.15 fF    2.00      0.55      1.05      156.3     0.119
ff      0.30 fF    2.29      1.02      1.07      172.7     0.120
======  =========  ========  ========  ========  ========  ======

The line is monotonic in every case and the range at ff is 156.3 ps
against the specification's 150 ps. The steps that miss lie at the mux
group changes (codes 32, 64 and 96), which stand up to 2.6 ps apart from
the other tap changes at ss with 0.30 fF. There the change from code 95
to 96 is 3.76 ps, above the 3 ps limit, and the changes at codes 32 and 64
at ss, and at code 64 at tt with 0.30 fF, are smaller than the fine step
before them. Every tap change within a group keeps the step at ss at most
3 ps and b at least 0.97 f (code 24 at ss with 0.15 fF, codes 104 and 120
at ss with 0.30 fF).

The range is lower than the earlier line's 204.9 ps at ff, because with
eight fine steps a tap, a tap-change step between f and 3 ps at ss puts
the coarse step near 16 ps at ss. Both sweep limits reset to code 127, and
training ends its sweep earlier, at the first code at which every pin has
a whole window. At 10 Gb/s that code never lies past the reach code, the
first code whose delay is at least two UI (200 ps) above code 0's, or 127
where no code gets there. A pin passes in a window of width W, less than
one UI, that repeats every UI. From code 0 it meets a failing code within
W, the next window within UI - W more and the failing code that closes it
within W more, so its first whole window closes within UI + W plus one
step above code 0, short of two UI. A training with no whole window on
some pin sweeps on to the limit but ends with no_window, so its codes are
never used. At 5 Gb/s two UI exceed the line's range at every corner. The reach codes of the delay bench's own sweep (``capture_reach_code``),
or the bound that the range of section 4 gives where the bench was not
rerun, are given in the following table.

======  =========  ==========  ==============================
Corner  Wire load  Reach code  Run
======  =========  ==========  ==============================
tt      0.15 fF    127         range 194.9 ps, short of 200
tt      0.30 fF    below 127   range 219.0 ps, not rerun
ss      0.15 fF    102         ``runs/wires.log``
ss      0.30 fF    88          ``runs/wires.log``
ff      0.15 fF    127         range 156.3 ps, short of 200
ff      0.30 fF    127         range 172.7 ps, short of 200
======  =========  ==========  ==============================

With a fixed last code of 127 the rising rck edge came within 42.5 ps of
a QF transition at ss with doubled wires, against the 60 ps of the
architecture's capture rule (see the note on RCK capture at the sweep
limit with doubled wires).

The sweep deck and the strobe chain deck hold the DC state of their two
samplers and two dividers as nodesets (``LOAD_STATE`` in
``lonar/delay.py``), and the line's unselected group muxes with their stack
nodes at VDD. The chain deck also holds its front end's outputs, the
preamble gate and the reference divider at their known levels. Every sweep
part, the chain run without mismatch and every seed reach their operating
point by plain Newton iterations at tt, ss and ff, with gmin and source
stepping off, and the bench fails if one of them needs a fallback. The
chain deck with EN low keeps its fallbacks, because at ss it needs dynamic
gmin stepping.

The delay bench at ss with 0.15 fF (``LONAR_WORKERS=4 python3 -m
lonar.delay --corner ss``, outside signoff) gave the following figures for
the current line. It used 39.8 CPU minutes.

=======================================  ========
Figure                                   ss
=======================================  ========
insertion_ps, code 0                     95.4
range_ps                                 251.6
step_max_ps                              2.92
step_min_ps                              1.30
ckb_skew_worst_ps                        0.34
duty_error_nominal_ps                    2.46
duty_error_worst_ps                      5.70
RCK rise to QR or QF, codes 0 to 97      165.1
RCK rise to QF, code 127                 104.3
Latest QF after an RCK rise, code 127    695.5
=======================================  ========

That run still swept to code 97 at 10 Gb/s, so its capture_rise_worst_ps
and capture_qf_latest_ps cover codes 0, 63 and 97, and the CI run gives
them over every code.

The figures below this paragraph, and the capture table of section 5, come
from earlier versions of the line, as each table says, and the CI run on
the current line gives its own in the README.

The following table gives the schematic results of the delay bench with
the 9-fin coarse capacitors and the current fe_term and fe_gain. The limits
are the specification's. Every column comes from ``signoff sim
signoff/lonar.toml delay --corner <corner>`` with two workers
(``LONAR_WORKERS=2``), run folders in ``build/signoff/lonar.sim.delay/spec/
delay/<corner>``. The bench before its CPU cut gave the same figures to
within 0.033 ps for every code and 0.025 ps for every duty-cycle figure
(``runs/signoff_ci.log``).

=========================================  ========  ========  ========  =====================
Figure                                     tt        ss        ff        Limit
=========================================  ========  ========  ========  =====================
insertion_ps, code 0                       72.9      97.7      54.8
range_ps                                   254.8     331.3     204.9     at least 150 at ff
step_max_ps                                3.00      2.94      3.32      at most 3 at ss
step_min_ps                                1.57      1.28      0.95      at least 0
ckb_skew_worst_ps                          0.08      0.33      0.39
duty_error_nominal_ps                      1.04      2.60      1.25
duty_error_worst_ps, 20 seeds              3.45      7.01      2.75      budget 4
strobe_amp_power_uw, in the chain          23.1      26.5      26.4
=========================================  ========  ========  ========  =====================

The bench's CPU time depends on the load that other runs put on the
machine, so the two versions were also run side by side at ss outside
signoff, each with one worker (``python3 -m lonar.delay --corner ss``).
The following table compares them.

=============================  ==========  ==========  =====================================
Run                            Before      After       Conditions
=============================  ==========  ==========  =====================================
cpu_minutes, CI record         12.2,                   tt, ss, ff, ``runs/signoff_ci.log``
                               11.9, 12.7
cpu_minutes, signoff sim                   13.8,       tt, ss, ff, machine shared with
                                           11.0, 13.9  other runs
cpu_minutes, side by side, ss  14.9        13.2        one worker each, same time
sweep, ss                      9.8         8.4         four runs, 67757 and 59031 Newton
                                                       iterations
20 seed runs, ss               4.3         4.1         21482 and 18698 iterations
nominal and idle runs, ss      0.7         0.6         the chain without mismatch, three
                                                       operating points
=============================  ==========  ==========  =====================================

At ss the largest step is a fine step (code 94 to 95). The tap changes lie
between 1.29 and 2.17 ps there, with 2.75 ps at the change from group 2 to
group 3. At ff the tap changes give the largest steps and the first fine
step after each tap change the smallest. The 10-fin capacitors of the
previous version gave 3.29 ps at ss at the group changes (see the note on
the largest delay step at ss).

The duty-cycle error at ss is mostly present at CLK, the strobe_amp output,
which the chain deck also records. Over the 20 seeds CLK's error reaches
5.94 ps in magnitude (2.95 ps without mismatch), and the preamble gate and
the line at code 0 move it by at most 1.99 ps. The seeds at ss run from
-1.83 to 7.01 ps. At tt the worst seed gives 3.45 ps, within the budget.

5. Capture distances
====================

The gearbox captures the demux outputs on the rising edge of RCK (the
architecture, section 4, Capture). A pin's demux outputs follow its own
line, while RCK comes from the reference divider ahead of the lines, so the
distance from the output changes to the RCK edges moves with the code. The
delay bench measures it at four codes from code 0 to the reach code R of
its own sweep (section 4): 0, 63 R/127, 97 R/127 and R, each rounded, which
is 0, 63, 97 and 127 where R is 127. It runs one capture deck a code
(``lonar.capture.distance_run``) as four jobs of its pool. The deck at code
0 starts with the sweep, and the other three follow the four sweep parts,
because their codes come from the measured delays. Each deck runs as a process of its own (``python3 -m lonar.capture
distance --code N``), because lonar.capture builds on the decks of the lane
top, which import the delay bench's module.

The deck holds the lane top's strobe legs, strobe_amp, preamble_gate,
reference divider, the line at the code, both samplers, their dividers and
both demuxes. The strobe pads are driven from tx_driver through the strobe
line, as in the model's wake-up deck, and the ZQ code is 16. The deck
starts from the idle operating point. EN rises at 0.2 ns, the gate stays
shut for one controller clock (1.6 ns), and GATE_EN rises in the static
strobe 200 ps before the first rising edge at the far end, so every divider
starts from reset as after a normal opening. The sampler input is driven
through 200 Ohm at 0.474 VDD +- 100 mV with 15 ps edges. The pattern is a
byte (10110010) and its complement, repeated, so every demux output
changes at every word whatever the code. Three whole words are simulated
with a largest time step of 1.5 ps and a relative tolerance of 1e-2.

The data is placed before the deck runs. A clock run, the same deck
without the demuxes and with the data low, stops once CKB has risen twice
after the opening, and the later sampling instants follow at the strobe
period from its last CK and CKB rises. The data runs edge-aligned with the
strobe at the far end where the instants keep 30 ps from every data edge,
and otherwise with each data edge midway between two instants, so that bit
k is taken at instant k. The deck runs once more if its own instants
disagree: with the edges midway between them where an aligned edge lies
within 30 ps of an instant, or a placed edge lies more than 1 ps from
midway or takes more than 0.1 ps from the margin, and with the data
aligned where a placed deck's instants keep 30 ps from the aligned edges.
Every capture deck of a corner starts from the idle operating point of the
deck at code 0, which the first capture job writes, so its own operating
point needs no gmin stepping.

Every mid-rail crossing of QR3 to QR0 and QF3 to QF0 is taken, from the
CK4 rise of the side's own divider that raises the first nibble whose four
bits were all taken after the opening, up to the last RCK edge. The bench
prints the following figures for each code N.

=================================  ============================================
Figure                             Meaning
=================================  ============================================
``capture_qr_rck_rise_code_N_ps``  nearest QR change to a rising RCK edge
``capture_qr_rck_fall_code_N_ps``  nearest QR change to a falling RCK edge
``capture_qf_rck_rise_code_N_ps``  nearest QF change to a rising RCK edge
``capture_qf_rck_fall_code_N_ps``  nearest QF change to a falling RCK edge
``capture_qf_latest_code_N_ps``    latest QF change after the RCK rise before it
=================================  ============================================

Over the four codes the bench also prints the reach code
(``capture_reach_code``), the least rising-edge distance
(``capture_rise_worst_ps``) and the latest QF change after an RCK rise
(``capture_qf_latest_ps``), which the flow takes as its input delay.
``capture_data_margin_ps`` is the least distance from a sampling instant
to a data edge. The architecture asks for at least 60 ps between the
rising RCK edge and every QR and QF change up to the last code that
training can reach.

The delay bench at ss was run at both wire loads by ``make wires
WIRES_ONLY=delay:ss WIRES_SLOTS=1 WIRES_WORKERS=4`` on 2026-12-23
(``runs/wires.log``). It gave the figures in ps in the following table,
at 15.1 and 15.4 CPU minutes.

======  ==========================  ========  ========
Code    Figure (ps)                 0.15 fF   0.30 fF
======  ==========================  ========  ========
R       reach code                  102       88
0       QR to RCK rise              329.0     346.8
0       QF to RCK rise              362.2     340.5
0       QF latest after RCK rise    437.7     459.3
R/2     QR to RCK rise              360.7     338.7
R/2     QF to RCK rise              259.1     237.9
R/2     QF latest after RCK rise    540.7     561.9
3R/4    QR to RCK rise              307.7     286.5
3R/4    QF to RCK rise              204.2     183.6
3R/4    QF latest after RCK rise    595.7     616.2
R       QR to RCK rise              259.3     237.7
R       QF to RCK rise              155.1     134.6
R       QF latest after RCK rise    644.7     665.3
all     rise, worst                 155.1     134.6
all     QF latest                   644.7     665.3
all     data margin, worst          39.9      38.0
======  ==========================  ========  ========

The codes in the rows R/2 and 3R/4 are 51 and 78 at 0.15 fF, and 44 and
67 at 0.30 fF. Up to the reach code the rising edge stays at least
134.6 ps from every QR and QF change at ss, so the capture rule is met
with doubled wires too. The earlier figures that follow were taken at
codes 0, 63, 97 and 127 at every corner.

The following table gives the figures of ``python3 -m lonar.delay --corner
<corner> --folder build/capture/delay/<corner>`` with ``LONAR_WORKERS=3``,
run on 2026-12-21 at each corner. Codes 97 and 127 at tt, 0 and 127 at ss,
and 0, 63 and 127 at ff needed the second run with the data placed.

======  ==========================  ========  ========  ========
Code    Figure (ps)                 tt        ss        ff
======  ==========================  ========  ========  ========
0       QR to RCK rise              298.3     331.3     274.2
0       QR to RCK fall              96.3      58.6      123.2
0       QF to RCK rise              395.9     360.3     372.3
0       QF to RCK fall              1.3       28.8      24.1
0       QF latest after RCK rise    401.8     439.5     375.5
63      QR to RCK rise              371.1     293.7     375.1
63      QR to RCK fall              24.1      95.9      22.3
63      QF to RCK rise              271.0     192.1     323.6
63      QF to RCK fall              123.8     196.4     73.8
63      QF latest after RCK rise    528.8     607.7     476.3
97      QR to RCK rise              302.5     206.3     366.9
97      QR to RCK fall              92.8      183.0     31.2
97      QF to RCK rise              201.5     103.2     268.6
97      QF to RCK fall              192.9     286.3     129.1
97      QF latest after RCK rise    598.3     696.6     531.3
127     QR to RCK rise              242.2     127.3     319.0
127     QR to RCK fall              153.2     262.3     79.2
127     QF to RCK rise              140.4     22.3      220.4
127     QF to RCK fall              254.1     367.0     177.0
127     QF latest after RCK rise    659.4     777.6     579.5
all     rise, worst over 0 to 97    201.5     103.2     268.6
all     QF latest over 0 to 97      598.3     696.6     531.3
all     data margin, worst          30.4      38.7      39.3
======  ==========================  ========  ========  ========

Up to code 97 the rising RCK edge stays at least 103.2 ps from every QR and
QF change, at ss, so the architecture's 60 ps is met at all three corners.
At code 127, beyond the sweep limit, QF changes 22.3 ps before the rising
edge at ss (777.6 ps after the rise before it), close to the 21 ps that
review case LP-5 gives. The falling edge lies within 1.3 ps of the QF
changes at code 0 at tt and within 22.3 ps of the QR changes at code 63 at
ff, so it is unfit for capture. At tt the four outputs of each demux
change within 6 ps of one another.

The capture decks make about two thirds of the bench's CPU time, as the
following table gives for ``python3 -m lonar.delay --corner <corner>`` on
four cores with other work on the other four (see the note on the delay
bench CPU time and its capture decks, which gives the runs).

======================================================  ======  ======  ======
Run (CPU minutes)                                       tt      ss      ff
======================================================  ======  ======  ======
bench of 78dd7d1, two capture runs at most codes        22.5    19.6    22.5
bench with one capture deck a code                      16.4    14.0    17.4
capture decks, clock runs and idle state of the latter  10.9    8.9     10.6
bench with the capture decks at a tolerance of 1e-2     13.8    13.3    18.9
capture decks, clock runs and idle state of the latter  8.4     8.0     12.3
======================================================  ======  ======  ======

The last two rows come from runs of two workers each, and at ff code 63
ran its capture deck twice. A whole capture deck takes 1.5 to 2.2 CPU
minutes and a clock run 0.4 to 0.7.

6. Benches
==========

The delay bench prints ``delay_code_N_ps`` for every code, ``step_max_ps``,
``step_min_ps``, ``range_ps``, ``insertion_ps`` (code 0),
``ckb_skew_worst_ps``, ``duty_error_seed_N_ps`` for seeds 1 to 20,
``duty_error_worst_ps`` (largest magnitude), ``duty_error_nominal_ps``,
``strobe_amp_power_uw``, the strobe_amp current and outputs with EN low, the
capture figures of section 5, ``cpu_minutes``, ``wall_minutes`` and
``core_wait_minutes``.
``lonar.delay.nodesets(path, code, vdd)`` gives the ``.nodeset`` lines of a
delay_line instance at a code with CK_IN low, which the lane deck uses.

``benches/delay_line.sp`` still measures one code on its own with a lighter
load (an inverter of 20 fins on each output). The lane no longer uses it,
because it runs at the code that training finds on the model, whose delay
table comes from the stepped decks of the model's characterisation.

7. Open items
=============

The mux group changes do not step as the tap changes within a group do,
because every tap select is shared by the four groups and the unused group
nodes toggle near the selected one. With doubled wires this breaks the
3 ps step limit at ss (3.76 ps) and leaves the group-change step below the
fine step at ss. Per-tap enables and tap buffers each made the group
changes closer, but the first left the sweep decks and the second the
strobe chain deck without an operating point (see the note on fine-step
tracking with doubled wires).

The code is not retimed, so a code step while GCK toggles can pass one short
or long CK pulse and move the pin's divider by a strobe period against the
reference divider. Training must change CODE only with the preamble gate
shut and the line empty, and reopen the gate, with the dividers restarted
from reset, before each measurement. The training logic is not built, so the
rule is listed in ``signoff/pending``.

A deck of the line alone reaches its operating point from the nodesets
without gmin or source stepping at tt. At ss the coarse stages' MOS
capacitors gave a singular pivot until the unselected group muxes' stack
nodes were set to VDD, which the line's state for the lane and model decks
still leaves at VSS.

The duty-cycle error of the strobe chain at ss misses the 4 ps budget (see
the notes on the strobe chain duty cycle and on its error by block). The
offset between the strobe legs and the line's own spread at code 0 add
1.46 and 0.92 ps of standard deviation over the seeds, and a cross-coupled
output pair on strobe_amp brought the worst seed only to 6.05 ps.

The bench costs 13.3 to 18.9 CPU minutes per corner beside other work
(17.7, 17.2 and 20.2 at tt, ss and ff in the CI run on 44daacd,
``runs/ci_run_44daacd.log``, listed as ``delay_bench_cpu``),
over its budget of 15 minutes a corner at ff and the 4 minutes that LONAR
architecture, section 7, plans for it (see the note on the delay bench CPU
time and its capture decks). The four whole capture decks alone take 6 to
8 minutes, the sweep 3 to 4.3 and the chain 2 to 2.5. The sweep needs at least 128 strobe periods of a deck of about
640 FinFETs at a 2 ps step, so it cannot fall much further at this step
and load.
