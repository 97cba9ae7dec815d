.. ===========================================================================
.. sampler.rst    StrongARM sampler with retiming output latch
.. ===========================================================================

sampler
=======

1. Design
---------

The sampler is a StrongARM comparator with an NMOS input pair, followed by
a NOR set-reset latch and a static output latch that is transparent while
CK is low. It compares IN with VREF on the rising edge of its CK port. The
set-reset latch holds the decision through the precharge phase, and the
output latch passes it to Q and QB at the following CK falling edge, half a
period after the firing edge. The demux behind it therefore sees a data
edge 20 to 40 ps after CK falls, whatever the input amplitude.

Both inputs sit near the inverter trip point V_T (0.33 V, and 0.316 V at
the slow corner), close to half the supply, so an NMOS pair over an NMOS
tail and a PMOS pair under a PMOS tail have about the same headroom. The
NMOS pair (SLVT) was chosen because it fires on the rising CK edge without
a clock inverter. The pair has 16
fins per side (nfin 4, nf 4), which gives 2.5 mV sigma for the pair and
keeps a one-fin device far from balance. The tail has 24 fins.

The input pair drains have no precharge devices. They reset through the
regenerative NMOS to about VDD less a threshold, which lowers the charge
kicked onto IN at the firing edge. Each StrongARM output drives one small
inverter, and the inverters drive the NOR latch. Every inverter output is
low at the start of a decision, so the StrongARM outputs see the same load
whatever the previous bit was.

Most of the resolve time is spent after the StrongARM, in the inverters
and the latch, so the latch is sized for speed. The inverters have a
4-fin PMOS over a 1-fin NMOS, which puts their trip point high, and each
StrongARM output carries five fins of gate. In each NOR the PMOS gated by
the opposite latch output is placed next to the output, since that input
switches last. Each inverter output also drives a 3-fin NMOS follower from
VDD to the latch output that it does not pull down (set to hold_q, reset
to hold_qb), so the rising output starts with the falling one and the PMOS
stack only finishes its swing. A PMOS pull-up gated by the StrongARM
output would have been faster, but its gate load depends on the held bit,
and it gave the sampler 0.65 mV of memory at ss.

2. Ports
--------

The ports follow the cell rules.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
IN     in         data from fe_gain, around V_T
VREF   in         reference from vref_replica, decoupled
CK     in         firing clock, rail to rail, 5 GHz
CKB    in         complement of CK, opens the output latch
Q      out        decision, high when IN is above VREF
QB     out        complement of Q, same drive
VDD    supply     receiver supply
VSS    supply     ground
=====  =========  ==========================================================

The falling-edge sampler of each pin takes CK on its CKB port and CKB on
its CK port.

3. Timing
---------

The figures in sections 3 and 4 are schematic results of the sampler bench
and the sampler timing bench (``python3 -m lonar.sampler --corner`` and
``python3 -m lonar.sampler_timing --corner``, section 6) at each corner with
the specification's wire load of 0.15 fF, run outside signoff. Those runs
are not kept in runs/.

The StrongARM fires on the CK rising edge. The resolve time runs from the
50% crossing of CK at the sampler pin to the later of the two set-reset
latch outputs reaching its logic level, 90% of VDD for the rising one and
10% for the falling one. IN is VREF + 20 mV after a decision on VREF - 20 mV
(rise) and the reverse (fall). Q and QB then change after the next CK
falling edge, by the output latch delay, and hold for one CK period.

The aperture offset is the delay from the CK crossing to the instant at
which a step at IN must have crossed its midpoint to be taken. It is found
by bisection on the step time for a 20 mV step (VREF - 20 mV to VREF + 20 mV
and back) and a full-swing step in both directions, and the printed
``aperture_ps`` is the mean of the four. The lane places its timing margins
at the CK edge plus this figure, and ``lonar.sampler.aperture(ctx)`` returns
it in seconds for other scripts.

The following table gives the timing figures. The resolve limit is 60 ps at
the slow corner.

============================================  ==========  ==========  ==========
Figure                                        tt          ss          ff
============================================  ==========  ==========  ==========
Resolve time, +20 mV (ps)                     29.3        39.3        22.3
Resolve time, -20 mV (ps)                     29.3        39.1        22.3
Aperture offset, mean of four steps (ps)      4.2         5.1         3.2
Aperture, 20 mV rising / falling step (ps)    0.3 / 6.2   1.0 / 6.9   -0.7 / 5.6
Aperture, full rising / falling step (ps)     5.1 / 5.0   6.0 / 6.5   4.1 / 3.7
First demux latch setup slack, worst (ps)     94.2        91.0        95.9
First demux latch hold slack, worst (ps)      102.5       103.1       102.1
============================================  ==========  ==========  ==========

The 20 mV steps differ by about 6 ps between directions, because the
sampler's own kickback offset (section 4) sits on one side of the step's
midpoint.

With every local wire doubled to 0.30 fF, ``make wires``
(``runs/wires_table.rst``) gives a resolve time of 44.6 ps at ss and
32.9 ps at tt for both signs, 26% inside the limit at ss, with 11.1 mV of
worst offset at ss and 84.9 ps of worst demux slack.

The demux slack is taken at the first-rank latches of both samplers'
demuxes, with 20 mV and full-swing bits, as described in the demux
datasheet. The CK and CKB drivers and loads are identical, and the two
paths agree within 0.2 ps at every corner. Every latch must close at least
60 ps from a data edge.

4. Offset
---------

Every FinFET of the sampler under test gets a threshold shift ``DELVTRAND``
drawn with sigma 7.07 mV / sqrt(nfin x nf), so that a pair of one-fin
devices has 10 mV sigma, for seeds 1 to 20. For each seed the drive of
fe_gain is bisected in 11 steps over +-250 mV referred to IN, and the
threshold is the midpoint of the last pair of opposite decisions, as
IN - VREF at the operating point (resolution 0.24 mV at tt). VREF comes from
vref_replica, IN from fe_gain, and the falling sampler shares both inputs
and clocks, so the kickback of the lane is part of the offset.

The following table gives the result. The limit is 20 mV on every seed.

====================================  ========  ========  ========
Figure                                tt        ss        ff
====================================  ========  ========  ========
Worst offset of 20 seeds (mV)         12.1      11.6      13.1
Mean offset (mV)                      5.5       4.9       6.3
Standard deviation, 20 seeds (mV)     3.3       3.3       3.2
====================================  ========  ========  ========

Most of the mean is kickback. When CK rises, the input pair drains fall and
pull IN down through the gate-drain capacitance, while VREF sits on its
1 pF decoupling capacitor. The earlier bench of this block, which drove IN
from a resistor, gave about 14 uV of mean offset per Ohm of source
resistance at tt, so the output resistance of fe_gain sets most of the
mean.

With the IN device cut to one fin against its 16-fin partner (the planted
fault ``tests/faults/sampler_offset.patch``, applied to a copy of the
tree), the bench at tt exits normally and prints ``offset_mv`` of 205.7 to
205.9 mV for every seed, the end of its search, with
``offset_seeds_beyond_search = 20``. That sampler decides low on every bit,
full swing included, so the same run, made when the timing decks were still
part of the sampler bench, also printed ``resolve_unresolved = 2``,
``aperture_cases_without_flip = 4``, ``demux_bit_errors = 24`` and
``framing_mismatches = 21``, in 8.0 CPU minutes (on a patched copy, not
under signoff). An earlier run of the same fault at ff, before the latch
of section 1, gave 213.2 mV for every seed and the same counts.

The bench was also run once at each crossing of the specification's
ranges, outside sign-off, on commit ac23917 (``make crossed``, which runs
``python3 -m lonar.sampler --corner NAME`` and records it in
``runs/crossed_sampler_NAME.log``, before the timing decks moved to their
own bench; make crossed now runs both benches). These runs hold the latch of section 1,
and their slack is the worst of the rising and falling paths. The
following table gives the result.

===========  ===========  ===========  ===========  ==========
Crossing     Worst        Resolve,     Worst setup  Wrong bits
             offset (mV)  +/-20 mV     slack (ps)
                          (ps)
===========  ===========  ===========  ===========  ==========
ss_cold      9.9          34.7 / 35.7  93.2         0
ff_hot       12.3         27.9 / 27.6  94.8         0
ss_rc_low    11.1         38.2 / 38.1  92.1         0
ff_rc_high   13.4         22.9 / 22.8  95.4         0
===========  ===========  ===========  ===========  ==========

5. Power
--------

The sampler draws 24 uW from VDD at tt with a 20 mV input that alternates
every cycle. With full-swing PRBS7 data it draws 19 uW at tt, 17 uW at ss
and 22 uW at ff, against a budget of 250 uW. These figures predate the
latch of section 1. With ideal clocks and inputs and a 20 mV input that
alternates every cycle, that latch raised the draw at tt from 22.3 to
23.5 uW. The clock power is drawn by the delay line. CK drives 32 fins of
gate (the tail takes 24) and CKB drives 4 fins. The falling sampler takes
the clocks swapped, so each delay line output carries 36 fins.

6. Bench
--------

The sampler's figures come from two command benches. The sampler bench
(``lonar.sampler``) runs the 20 offset seeds and the resolve deck, 21
ngspice runs at a corner. The sampler timing bench (``lonar.sampler_timing``)
runs the four aperture cases, the two runs of the demux slack deck and the
two runs of the framing deck. The offset seeds stand alone because the
planted sampler fault reruns the sampler bench at every corner. Each bench
runs its decks on a pool of workers, one folder each under the bench's
folder, and prints ``name = number`` lines. A failed simulation or
measure, or a missing or unparsed figure, ends it with a non-zero exit and
no figures. In the CI run on 44daacd the sampler bench took 1.1 to 1.2 CPU
minutes a corner and the timing bench 2.4 to 2.6, with every figure equal to
those of the single bench in the CI run on 412caae
(``runs/ci_run_44daacd.log``, ``runs/signoff_ci.log``). The timing bench's
demux slack and framing are rows of the project's own (demux_slack, at
least 0 ps, and framing_mismatches, at most 0 bits), because signoff runs
only the benches that a row reads.

A sampler far off balance is a result, not a failed measurement, so the
bench still prints its figures then. The following table gives how each
such case is printed.

=======================================  ====================================
Case                                     Printed
=======================================  ====================================
A seed's threshold outside the search    ``offset_mv`` at the end of the
                                         search (a lower bound), counted in
                                         ``offset_seeds_beyond_search``
No logic level while CK is high          ``resolve_ps`` as the length of the
                                         high phase (a lower bound), counted
                                         in ``resolve_unresolved``
No clean flip in an aperture search      ``aperture_cases_without_flip``, and
                                         no aperture figures
A wrong bit or missing D edge at the     ``demux_bit_errors``, and no slack
first demux latch                        figures
=======================================  ====================================

The bench needs the cells sampler, vref_replica, fe_gain, divider and demux.
fe_gain's input is driven through 40 Ohm, which stands for the output of
fe_term, and CK and CKB come from copies of the delay line's output stage
(3-fin predriver, 6-fin driver) fed by 15 ps edges. In the offset, resolve
and aperture runs, Q and QB carry only their wire load, because every figure
there is taken before CK falls, while the output latch is opaque, and each
clock carries both samplers but no divider (8 fins of gate less than in the
lane). The slack run carries both samplers, their dividers and demuxes, as
in the lane.

The following table lists the decks and what the script reads from them.

===========================  ================================================
Deck                         Runs and figures
===========================  ================================================
``sampler_offset.sp``        one seed a run, ``offset_mv`` (every seed),
                             ``offset_worst_mv``, ``offset_mean_mv``,
                             ``offset_sigma_mv``, ``offset_seed_N_mv``
``sampler_resolve.sp``       ``case = 0``: ``resolve_ps`` (both signs),
                             ``resolve_rise_ps``, ``resolve_fall_ps``;
                             ``case = 1`` to ``4``: ``aperture_ps`` and the
                             four ``aperture_*_ps``
``sampler_demux.sp``         ``from_state = 0``: drive levels and DC state;
                             ``from_state = 1``: setup and hold slack at the
                             first demux latch, ``slack_worst_ps``
===========================  ================================================

Each deck finds its drive levels on fe_gain, so no level is typed in. The
offset, resolve and aperture decks do so in the same run. The slack deck
runs twice. The first run finds the levels and writes the DC state at the
end of its sweep (``state.ic``). The second run gets the levels as
parameters and that state as ``.ic`` lines, held through its operating
point with gmin and source stepping off, except that both samplers start
from the deck's own known state (the falling one holding the low bit 0).
It then prints its eight slack figures and ``demux_bit_errors``. With a
single run from nodesets ngspice found no operating point at ss and
-40 C.
