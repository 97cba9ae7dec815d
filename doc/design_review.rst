.. ===========================================================================
.. design_review.rst    Plan review findings and their coverage
.. ===========================================================================

LONAR design review
===================

1. Findings against the plan
============================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a case worked by hand that
breaks the plan, the fix that was taken, and the test or run that now covers
it. A finding whose test is not built yet says so and names its row in
``signoff/pending``.

The following table lists the first review's findings.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
DR-1   An RF-only ZQ code moves Rin by about a     blocker   fe_term is built of legs (inverter slice     Lane bench: ``zq_code`` and ``zq_in_range``
       tenth of the RF step, so code 31 still                plus RF slice), so Rin follows 1/legs.       from a 32-code replica sweep at the corner.
       reads 44 to 46 Ohm at ss cold.                                                                     The zq bench and the crossed corners are
                                                                                                          pending (``lonar:spec:rin_cal``).
DR-2   With A1 = 1.5 the PMOS keeps 84 mV of Vsd   blocker   A1 held at 0.9 to 1.1, the rest of the       Lane bench: ``rin_small_ohm``,
       at a long low, so the chord and the                   gain moved to fe_gain, header drop at        ``rin_high_ohm``, ``rin_low_ohm`` and ``a1``
       small-signal Rin part by 20 Ohm.                      most 10 mV.                                  at the code used. Row rin_cal pending.
DR-3   The bare replica reads 33 Ohm where the     blocker   zq_replica carries a copy of fe_gain.        Lane bench: ``replica_error_pct``, the
       loaded fe_term reads 40.                                                                           replica against fe_term at the code used.
DR-4   The rising sampler's output moves inside    blocker   Each sampler ends in a latch transparent     Lane bench: setup and hold slack at the
       the first demux latch's window (late at               on the opposite phase, so its data change    first demux latch for both samplers, 20 mV
       ss, hold fail at ff).                                 half a CK period after firing.               and full swing; the lane at every corner.
DR-5   The ZQ error stack summed past 10%.         major     One unit inverter for every stage and        The zq bench, pending
                                                             replica, a decoupled tap of at least         (``lonar:spec:rin_cal``,
                                                             250 kOhm offset by half a step and the       ``lonar:spec:zq_comparator``).
                                                             chord gap, a comparator of 0.8 mV sigma.
DR-6   The ZQ replica with only its header off     major     EN low opens every leg, base legs            Lane bench: ``zq_off_current_ua``; the ZQ
       draws 4.4 mA from the reference resistor.             included.                                    path's leakage is inside ``energy_tt``.
DR-7   The gearbox captured on the edge that       major     The gearbox runs on RCK from a reference     Lane bench: capture_margin_ps, from the
       launches the demux outputs.                           divider ahead of the delay lines, on the     transistor RCK edges to the nearest QR and QF
                                                             edge farthest from all pins' transitions.    transition. Flow rows pending.
DR-8   Model agreement on eye size alone passes    major     model_agreement also holds both margins at   Pending: the model is not built
       a 20 ps timing error in the model.                    the trained code.                            (``lonar:spec:model_agreement``).
DR-9   A one-fin sampler pair passes 20 seeds      major     The planted fault is one input device at     Pending: the fault entry is not built.
       one time in three.                                    one fin against a full-size partner.
DR-10  A one-fin header starves the stage, so no   minor     The planted fault is VREF's decoupling       Pending: the model and the fault entries
       idle-exit row moves.                                  capacitor written 1n for 1p.                 are not built.
DR-11  A pin 30 ps early at ss needs a negative    minor     Codes are taken modulo one UI with a per-    make train at ss (10 Gb/s) and ff (5 Gb/s)
       delay code, and 5 Gb/s centring on a                  pin bit slip, and 5 Gb/s centres on one      with pins at +-30 ps on the model
       clipped window is 30 ps early.                        edge plus half the window.                   (runs/train_*_skew30.log). The transistor code
                                                                                                          sweep is not run.
DR-12  The timing table left out noise and         minor     The term is in the budget and the ISI        Pending: the stretch row timing_margin_tt
       untrimmed offset.                                     target is 25 ps.                             needs the model.
=====  ==========================================  ========  ===========================================  ==============================================

The coverage named in the table above has since moved to the block benches.
DR-1 and DR-5 are covered by the zq bench, which prints the code found at
every seed, its distance from each end, Rin at the three points and the
comparator error, held by rin_cal and zq_comparator. DR-2's fix was
replaced by the linear termination of LR-1 and RR-1 (section 5.1). DR-4 is
covered by the sampler bench's first-latch slack. DR-8 is covered by
model_agreement, which holds both margins. With 20 ps planted in a copy of
the model's clock insertion, its worst error against the tt lane of the
last CI run is 45.7%, both margins moving by about 20 ps, where the model as
built gives 1.4% (``make model_insertion``, ``runs/model_insertion_tt.log``).
DR-9 and DR-10 are the
planted faults sampler_offset, vref_decap_10g and vref_decap_5g.

2. Second review
================

A second reading of the plan and the specification found the cases below.
Nothing was simulated for the finding itself, so each was checked against the
design as built, by the run named in the last column where one exists.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken or rule set                        State and coverage
=====  ==========================================  ========  ===========================================  ==============================================
SR-1   A lone 16-bit read stops the strobe after   major     The gate must stay open and the dividers     Logic bench, case ``isolated_read``: one
       eight periods, so the last word never                 running for a stated number of strobe        16-bit read with DQ static outside it
       reaches the FIFO and the shutting gate                cycles after the last bit (a postamble or    reaches the controller at the tt, ss and
       resets the dividers with edges still in               a dummy read) to flush demux, gearbox and    ff parameters. lonar_idle holds the gate
       the delay lines.                                      FIFO write. An isolated-read test is         GATE_HOLD_10G (6) or GATE_HOLD_5G (9)
                                                             required of the logic bench.                 clocks after rd_gate falls.
SR-2   A 150 ps line at ff, E = 40 ps and a pin    major     The delay line is sized for at least 200     Fixed in the cell: 212 ps at ff and a 2.93
       15 ps late leaves no whole window at                  ps at ff (about 2.6 ps steps at ss).         ps largest step at ss (section 5). The delay
       10 Gb/s and no edge at 5 Gb/s.                                                                     bench that holds the rows is pending.
SR-3   One divider per pin closes a latch at most  major     The falling sampler's demux has its own      rx_slice has two dividers per pin. The lane
       50 ps from the falling sampler's data                 divider clocked by CKB, reset by the same    bench prints setup and hold slack at the
       edges.                                                RST_DIV, so its phase is half a CK period    first demux latch for both samplers.
                                                             later.
SR-4   Stepping the delay code with the strobe     major     CODE changes only with the preamble gate     Logic bench, case ``code_change``: a code
       running can add or drop a CK pulse and                shut and the line empty, and the gate is     written with the strobe running reaches
       slip a pin's divider.                                 reopened, with dividers restarted from       delay_code only GATE_SHUT_CLOCKS after the
                                                             reset, before each measurement.              gate shuts.
SR-5   The RTL word-clock divider is not reset     major     RST_DIV also resets the RTL word-clock       Logic bench, cases ``idle_10g`` and
       with the strobe dividers, so idle exit                divider and the gearbox phase at every gate  ``idle_5g``: idle entered after an odd and
       can join halves of two words.                         closing.                                     an even RCK count, whole words compared
                                                                                                          after the exit.
=====  ==========================================  ========  ===========================================  ==============================================

3. Review of the first lane and of the revised plan
===================================================

The first lane was reviewed as built, and the revised plan was reviewed
again. The findings and their repairs are in the table below. The rows
that judge each repair are named in the last column, and a repair that is
not complete says so and names its entry in ``signoff/pending``.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
LR-1   After calibration the chords at the data    blocker   fe_term is a low-gain linear stage with      zq bench: ``rin_ohm`` (small-signal and both
       levels were 48 to 55 Ohm against a                    diode-connected unit legs at its output;     chords, every seed), held by rin_cal at tt,
       small-signal Rin of 39 to 42 Ohm.                     the gain moved into fe_gain (section 5.1).   ss and ff; crossed corners in runs/.
LR-2   The lane's codes came from rules in its     major     The lane trains lonar_top on the model at    Lane bench at every corner: zq_code,
       bench script, not from trained logic.                 its corner in Icarus and runs at the RTL's   delay_code and bit_slip, each with the
                                                             ZQ code, delay code and slip; the rules are  training step that found it, and train_status.
                                                             removed.
LR-3   The lane read its words at an ideal         major     The lane takes the demux outputs at every    Lane bench: capture_margin_ps (capture_qr_ps,
       instant, not at an RCK edge.                          rising edge of the transistor RCK after the  capture_qf_ps) from the RCK edges that carry
                                                             gate opens, in the gearbox's order.          the compared bits, at every corner; the delay
                                                                                                          bench's capture distances (LP-5).
LR-4   The strobe path could not be put in idle,   major     strobe_amp has EN (current cut, outputs      model bench: ``idle_current_ua`` and the
       and fe_term's output floated with EN low.             low); fe_term holds its output with EN low.  wake-up time, rows idle_exit_10g and _5g.
LR-5   The neighbour traces ended in 40 Ohm to an  minor     Each neighbour ends in its own fe_term and   Lane deck (``lonar/lane.py``).
       ideal source.                                         fe_gain at the lane's code.
LR-6   No timing margins at the sampling instant.  minor     The lane prints left and right margins at    Lane: ``left_margin_ps``, ``right_margin_ps``;
                                                             each CK edge plus the sampler's aperture.    model_agreement; the eye plot marks both.
LR-7   CI time grew past its aim.                  minor     Every command bench runs its independent     The wall time and CPU minutes that .ci/run
                                                             decks on a pool of workers.                  prints; each bench prints ``cpu_minutes``.
LR-8   The whole lane's operating point hung on    major     The delay line's unused loads are held at    Delay bench: ``op_codes_converged``. The
       gmin and source stepping.                             VSS and the line has nodesets of its DC      whole lane still needs stepping, so the
                                                             state at every code.                         check is pending after three attempts
                                                                                                          (``lane_op_plain``, ``runs/op_tt.log``).
RR-1   A lower A1 alone leaves the chord where it  blocker   The rule is a 6% span of small-signal Rin    zq bench and rin_cal, as LR-1.
       is (S near 1).                                        and both chords, met with diode legs.
RR-2   The ZQ error stack summed past 10%.         major     Code range chosen again for 3% steps, tap    zq bench: ``comparator_error_pct``,
                                                             aimed at the middle of the span.             ``rin_ohm`` of every seed.
RR-3   CI needed about 230 CPU minutes.            major     The 5 Gb/s lane is a make target; the        The CPU minutes that .ci/run prints.
                                                             model bench characterises only idle exit
                                                             and the margin estimate.
RR-4   A low A1 flattens the strobe at             major     Each strobe leg has its own fe_gain.         Delay bench: ``duty_error_ps`` of 20 seeds.
       strobe_amp.
RR-5   Offset and noise close the eye from both    minor     The margin estimate takes both sides.        model bench: ``timing_margin_ui``.
       sides.
=====  ==========================================  ========  ===========================================  ==============================================

Closing the model against the transistor lane found three more faults,
listed in the following table.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
MR-1   The lane's power-up state reached its runs  major     The state's node names lose ``v( )``; the    Lane: ``model_eye_error_pct``;
       as ``.ic v(v(node))`` lines, which ngspice            sending runs start from rest with every      ``tests/test_lane_state.py``
       ignored, so each run started at 0 V and               source held 2.2 ns before the first bit
       its first bits closed the eye by 11 ps.               (doc/notes/lane_power_up_state.rst).
MR-2   The model read its clock phases before the  major     The phase deck drives the pads from          Lane: left and right margin errors,
       strobe chain settled: 14 ps late at tt and            tx_driver through the strobe line, keeps     ``model_eye_error_pct``
       a duty error of -13.4 ps.                             the clocks' real loads and reads after
                                                             1.2 ns of strobe
                                                             (doc/notes/model_clock_phase_settling.rst).
MR-3   The front-end enable nets took up to        major     Tapered enable buffers in fe_term, fe_gain   ``benches/enable_fe.sp`` (settling at tt, ss,
       6.3 ns to settle after EN, and the footers            and vref_replica; the footers have their     ff, in the front-end datasheet); model bench
       of fe_gain and vref_replica sat on EN                 own net (doc/notes/fe_enable_drive.rst).     wake-up time
       itself.
=====  ==========================================  ========  ===========================================  ==============================================

4. Crossed corners
==================

Each block bench was run once outside CI at the crossings of the
specification's ranges: ss at 0.665 V and -40 C (ss_cold), ff at 0.665 V
and 105 C (ff_hot), and the passives against the transistors (ss with
rscale 0.85 and cscale 0.90, ss_rc_low; ff with rscale 1.15 and cscale
1.10, ff_rc_high). The runs were made by ``make crossed`` on commit
ac23917. The cells and block benches that came after it differ only in
rx_slice's separate termination port, which these benches drive with the
ZQ code, as before. The locked corners are unchanged. The zq records were
made again at every crossing after the repair of its transient from idle
(below), on fe_term's later base leg of 312 units (section 5.1). The following table gives the outcome, each from its record in
``runs/crossed_<bench>_<corner>.log``.

==========  ===========================================  ===========================================
Crossing    Met                                          Stopped or missed
==========  ===========================================  ===========================================
ss_cold     zq (Rin and chords 38.9 to 41.6 Ohm,         none
            comparator 1.4%), sampler (offset 9.9 mV,
            resolve 35.7 ps), model (idle exit 7 and
            6 words), delay (range 217.6 ps, largest
            step 2.48 ps, monotonic, duty-cycle error
            2.80 ps, capture 165.0 ps)
ff_hot      zq (Rin and chords 38.8 to 40.6 Ohm,         none
            comparator 1.4%), sampler (offset 12.3 mV,
            resolve 27.9 ps), model (idle exit 6 and
            5 words), delay (range 189.5 ps, largest
            step 2.21 ps, monotonic, duty-cycle error
            3.06 ps, capture 216.2 ps)
ss_rc_low   zq (Rin and chords 38.7 to 41.6 Ohm,         In the delay bench the strobe chain's
            comparator 1.4%), sampler (offset 11.1 mV,   duty-cycle error reaches 16.5 ps over 20
            resolve 38.2 ps), model (idle exit 7 and 6   seeds, against the 4 ps budget
            words, margin estimate 0.25 UI, a stretch
            figure held at tt only), delay (range
            244.2 ps, largest step 2.64 ps, monotonic,
            capture 116.6 ps)
ff_rc_high  zq (Rin and chords 39.1 to 40.5 Ohm,         none
            comparator 1.3%), sampler (offset 13.4 mV,
            resolve 22.9 ps), model (idle exit 6 and
            5 words), delay (range 159.7 ps, largest
            step 1.83 ps, monotonic, duty-cycle error
            2.50 ps, capture 266.2 ps)
==========  ===========================================  ===========================================

The resolve figure is the slower of the two signs, the idle exit figures
are the first error-free word at 10 and 5 Gb/s, and the capture figure is
capture_rise_worst_ps, the least distance from a rising RCK edge to a QR
or QF change over codes 0, 63, 97 and 127.

The open result is at ss_rc_low. The strobe chain's duty-cycle error at
CK reaches 16.5 ps over 20 seeds there, against the architecture's 4 ps,
and is listed (``crossed_delay_ss_rc_low``). The zq bench first stopped
there too, because ngspice ended the transient of the search from idle at
6.89 us, in the fourth decision, on a time step too small. The free time
step had grown to the StrongARM's regeneration time constant. With the
step held through every decision the bench met its rows there, and at
every crossing the search from idle found the code of the DC table in one
pass (see the note on the time step through the ZQ idle decisions). The
delay line's largest step stays within 3 ps at every crossing, with
2.48 ps at ss_cold and 2.64 ps at ss_rc_low, and its least
range, 159.7 ps at ff_rc_high, is above the specification's 150 ps. The
rising RCK edge stays at least 116.6 ps (ss_rc_low) from every QR and QF
change over the four capture codes, against the architecture's 60 ps.

5. Changes to the plan
======================

The block designs changed the plan where its numbers did not hold on the
ASAP7 models. Figures in this section come from the block decks named, run
on the schematic at the corner given while each block was designed. Those
runs were not kept in runs/, and the rows that will hold them are pending.

5.1 Termination
---------------

The first lane's fe_term followed the plan's A1 = 0.9 to 1.1 rule. Its
small-signal Rin calibrated to 39 to 42 Ohm, but the chords at the data
levels were 48 to 55 Ohm at every corner and crossing, because the unit's
input devices left saturation at the pad swing (LR-1). The plan's revised
form, a low A1 with diode-connected legs at the output, met the 6% span
only at about 6.3 mW per instance against the 3.5 mW budget
(doc/notes/fe_diode_load_power.rst). fe_term was instead rebuilt with each
leg's inverter gate at the middle of its RF slice, so the devices see 0.34
to 0.45 of the pad swing and stay saturated. A1 is 0.22 to 0.44, above the
plan's 0.1 to 0.3, because the rule that matters is the span of the three
points, not A1. The span is 1.6 to 3.0% over tt, ss, ff and both crossings,
and fe_term takes 2.81 mW at tt (``benches/fe_rin.sp``,
``benches/fe_stage.sp``, doc/blocks/front_end.rst).

fe_term has 312 base units and binary legs of 9 to 144 units. The largest
step inside codes 3 to 28 is 2.80%. Nominal calibration lands on code 14 at
tt, 27 at ss and 3 at ff, and the mismatch seeds find codes 26 to 28 at ss
and 3 to 4 at ff, so three codes stay spare at each end at every corner and
crossing (``runs/zq_NAME.log``, ``runs/crossed_zq_NAME.log``). With the
first base of 305 units one seed at ss landed on code 29, which the base
of 312 units repaired (see the note on spare ZQ codes at ss). The
comparator tap is 149.5 kOhm to VDD and 150.5 kOhm to VREF, aimed half a
step above 40 Ohm and corrected for the gap between the span's middle and
the high chord.

5.2 Operating points
--------------------

The whole lane deck does not find its operating point by plain Newton
iterations, and at ff and -40 C it finds none by any of ngspice's
fallbacks with the linear termination and the strobe legs' gain stages. The
lane therefore starts each run from rest (``uic``), with the enable nets
and the delay line's nodes set from their own rules at the run's codes, and
holds every source at its first level for 2.2 ns before the first bit
(MR-1). The operating-point check that LR-8 asks
for stays open after three attempts at tt, the last with the power-up
state's node names mended (``runs/op_tt.log``), each of which failed
(doc/notes/lane_operating_point_plain.rst).

5.3 Strobe path and delay line
------------------------------

The delay line is sized for 200 ps at ff, as SR-2 requires. After its
unused fine loads got a hold device (LR-8), the steps at the mux group
changes grew to 3.29 ps at ss, and the coarse MOS capacitors were trimmed
from 10 to 9 fins. The delay bench now gives a range of 204.9 ps at ff,
331.3 ps at ss and 254.8 ps at tt, and a largest step of 2.94 ps at ss
(doc/notes/delay_group_change_step.rst). The code-0 insertion of the line
is 54.8 ps at ff and 97.7 ps at ss.

Each strobe leg now has its own fe_gain (RR-4). The duty-cycle error of the
chain from the pads to CK is 2.7 ps at tt and 2.3 ps at ff, worst of 20
seeds, but 4.95 ps at ss against the 4 ps budget (``runs/signoff_ci.log``).
It was 7.0 ps before the enable buffers of MR-3, because the legs were still
settling in the period that the bench reads. The rest comes from the legs'
mismatch and from strobe_amp's single-ended output stage. Three attempts
were run (doc/notes/strobe_duty_cycle.rst). Cross-coupled pairs at
strobe_amp's outputs gave 6.05 ps and 4.41 ps. fe_gain's first stage as
stacked devices, for half the legs' offset, gave 3.75 ps at ss in CI, but
the model's GCK wake-up deck then found no idle operating point at ff, so
the stack was taken back (doc/notes/fe_gain_stacked_input.rst). This is
listed as ``strobe_duty_cycle`` with 3.75 ps as the best figure.

strobe_amp is two inverter stages per side with a cross-coupled pair, not a
differential pair with a tail. The inputs sit at V_T, about 0.33 V, where a
tail device would keep under 100 mV at ss.

5.4 Sampler and demux
---------------------

A plain 1:2 then 1:2 latch tree cannot close every latch 60 ps from a data
edge, because CK4 switches only on CK2 rising edges, which is when the CK2
falling latch reopens. The demux is instead ten slot latches, each open for
one 200 ps slot. Both samplers' demuxes have their own divider (SR-3). The
first-latch slack is 75.4 ps at ss and 81.5 ps at ff, each at the worse end
of the divider's 15 to 40 ps clock to output (``benches/sampler_demux.sp``).

5.5 ZQ comparator
-----------------

The input pair is 300 fins per device, twice the plan's 150, because 150
fins gave a worst seed of 2.84% of 40 Ohm against the 3% row. The worst of
20 seeds is now 2.08% at ss (``benches/zq_comparator.sp``).

5.6 CPU time
------------

The plan's CPU times do not all hold. In the last whole run of
``.ci/run`` (``runs/ci_run_ce40766.log``), with nothing else on the
machine, the benches used, per corner, 26.0 to 29.3 CPU minutes for the
lane (most of them in the PRBS run), 15.0 to 15.9 for the delay bench, 5.3
to 5.4 for the zq bench, 4.9 to 6.3 for the sampler bench and 2.9 to 3.1
for the model bench, 170.0 in all, and the fault reruns most of the rest.
The run printed 210.2 CPU minutes and 37.4 minutes of wall time on 8 cores,
against the 200 aimed at. The run before on the same lane decks
(``runs/ci_run_3d6097a.log``) printed 219.4, and the one before the 1.5 ps
step printed 233.9 with a lane bench beside it
(``runs/ci_run_02c8151.log``). The two runs of the same decks differ by
9.2 CPU minutes, so the figure moves with the machine as well as with the
decks.

The lane's sending run now steps at 1.5 ps with a relative tolerance of
1e-2 and sends one word fewer, and the model's clock phase and wake-up
decks take the same step (doc/notes/lane_time_step.rst). That took the lane
from 35 to 40 CPU minutes a corner to 27 to 31, with its figures within
0.4 ps and 0.1 mV of the 1 ps run at tt. A 2 ps step with ideal control
sources stopped on a time step too small at tt and ss. The delay bench's
sweep needs at least 128 strobe periods of its 638-FinFET deck at a 2 ps
step, about 6 CPU minutes, so the plan's 4 minutes for the whole bench is
out of reach (doc/notes/delay_bench_cpu.rst). The same decks took 126 CPU
minutes on another machine, so CI is now bounded by its wall time, 60
minutes on 8 cores (CM-2), and .ci/run prints its CPU minutes for
comparison on one machine.


6. Review of corners and model, and of the logic plan
=====================================================

The design as built after the corners and the model were closed was read
again, with its recorded runs and a whole CI run, and the plan for the
logic was then read against the built blocks. The findings and their
repairs are in the following table. The logic itself is described in the
logic datasheet (doc/blocks/logic.rst) and its bench in doc/blocks/logic_bench.rst.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
CM-1   The model and the lane bench imported each  minor     The equations stand alone in                 ``tests/test_imports.py``: no cycle in the
       other, and one module held the equations              ``lonar/model.py``; the decks and fits are   package, and ``lonar.model`` reaches no
       and about thirty decks.                               in ``lonar/characterise.py`` (the model      bench or deck. The logic bench imports the
                                                             bench), ``lonar/decks.py`` and               model alone in its cocotb module.
                                                             ``lonar/wake.py``; the shared stimulus is
                                                             in ``lonar/stimulus.py``.
CM-2   A CI budget in CPU minutes passes or fails  minor     CI is bounded by 60 minutes of wall time on  The wall time and CPU minutes that .ci/run
       by machine (126 against 210 minutes for               8 cores and prints its CPU minutes.          prints (``runs/ci_run_<commit>.log``).
       the same decks).
CM-3   The strobe's duty-cycle error reaches       major     Separate placement of the rising and         Listed (``crossed_delay_ss_rc_low``).
       18.9 ps at ss with low passives.                      falling clocks, after the specification
                                                             stands.
LP-1   With a static-low preamble the first data   blocker   A toggling read preamble of two strobe       Logic bench, isolated_read at the tt, ss and
       bit has no strobe edge ahead of it.                   periods after at least 2.5 ns of static      ff parameters (model.read_burst). The
                                                             low, GATE_EN raised in the static part; the  transistor lane carries the same read with DQ
                                                             slip that training finds drops the preamble  static before the first bit and compares 128
                                                             samples.                                     bits from the first data bit (bits_compared)
                                                                                                          at every corner.
LP-2   A ZQ search started on leaving idle         blocker   lonar_zq waits ZQ_SETTLE (reset 4096         zq bench: the ZQ path from idle on
       compares against an unsettled tap.                    clocks, 6.55 us) after ZQ_EN and each code   transistors, driven by lonar_zq's own
                                                             step ZQ_STEP (64); it takes the answer       waveform from Icarus, at every corner
                                                             four clocks after ZQ_CK rises. The model     (``zq_idle_code`` against ``zq_dc_code``).
                                                             carries the tap's RC.                        Logic bench, ``zq_from_idle``.
LP-3   Idle exit raised GATE_EN with the strobe    major     lonar_idle raises EN with the gate shut,     Model bench: RCK less CK4 after an idle exit
       running, so partial GCK pulses could                  waits WAKE_CLOCKS and opens the gate only    against a normal opening at every corner
       move RCK against every pin's CK4.                     on rd_gate, in the static preamble; idle     (``rck_minus_ck4_shift_ps``). Logic bench,
                                                             entry shuts the gate before EN falls. The    ``idle_10g`` and ``idle_5g``.
                                                             model's wake-up deck follows that order.
LP-4   Word framing between demux and gearbox is   major     The model frames its words by the demux      Sampler bench: the framing deck's first three
       never checked against transistors.                    datasheet's order and captures them at RCK   words against the model's
                                                             (model.capture); the lane compares at the    (framing_mismatches). Lane bench: bit_lag
                                                             lag of the RTL's slip and the model's        beside bit_lag_searched at every corner. The
                                                             framing only.                                logic bench's slips are checked against the
                                                                                                          model's framing.
LP-5   No capture rule holds over the whole code   minor     Capture on the rising RCK edge; the 10 Gb/s  Delay bench at every corner: QR and QF
       range.                                                sweep stops at SWEEP_LIMIT_10G (97).         distance to both RCK edges at codes 0, 63, 97
                                                                                                          and 127. The logic bench checks that no
                                                                                                          trained code passes the limit.
CM-4   With doubled wires the delay line stepped   major     Fine units of 4-fin gate loads behind 3-fin  make wires (section 8). The step at ss with
       back 1.2 ps at every tap change at ss                 switches, fine inverters of 21 and 12 fins   0.30 fF and the group changes' steps against
       (smallest step -1.83 ps, largest 3.92 ps),            behind a 7-fin input inverter, and coarse    the fine step stay listed
       because about 37% of a fine step was wire             capacitors of 5 and 4 fins with a 3-fin      (wires_delay_step_ss, wires_delay_tap_change).
       against 15% of a coarse step.                         second inverter, so that both steps carry    Delay bench in CI at 0.15 fF.
                                                             the same share of wire
                                                             (doc/notes/delay_wire_tracking.rst). The
                                                             range at ff falls to 156 ps, so training
                                                             sweeps every code.
CM-5   The sampler resolved 20 mV in 59.4 ps at    minor     Buffer PMOS of 4 fins, the feedback PMOS of  make wires (section 8). Sampler bench in CI
       ss with doubled wires, against 60 ps.                 each NOR next to the output, and NMOS        at 0.15 fF.
                                                             followers that lift the rising latch output
                                                             with its partner's fall
                                                             (doc/notes/sampler_wire_resolve.rst).
CM-6   The lane bench stops at ss_cold, and its    minor     fe_rin.sp and the model's idle deck start    The trained lane at ss_cold and ss_rc_low
       eye falls by 63% at ss_rc_low.                        from their own tt operating point, scaled    (make lane_crossed,
                                                             to the supply, as nodesets.                  runs/lane_crossed_ss_cold.log and
                                                                                                          runs/lane_crossed_ss_rc_low.log).
=====  ==========================================  ========  ===========================================  ==============================================

In the CI run of ``runs/signoff_ci.log`` the ZQ search from idle on
transistors found codes 14, 27 and 4 at tt, ss and ff against the DC
search's 14, 28 and 4. At ss the node at code 27 lies 4 uV above the tap in
the DC table while the tap is still 0.24 mV high when the search reaches
it, so the search ends one step lower, and both codes hold rin_cal. After
an idle exit, RCK less CK4 was within 0.2 ps of a normal opening at every
corner (725.47, 698.67 and 743.76 ps). The logic bench passed its twelve
cases, and the ZQ search that never tries its last bit failed three of them.

Building the logic around the model found the faults below.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
LB-1   With no whole window at 5 Gb/s, a half      minor     HALF_WINDOW_5G resets to half of the         Logic bench, ``deskew_5g``
       window of 42 codes trained every pin 8 to             model's 5 Gb/s eye at tt over the line's     (doc/notes/logic_half_window_5g.rst).
       10 ps early.                                          mean step (48 codes); the controller
                                                             writes it for its corner.
LB-2   The wake-up deck judged the strobe path by  major     The wait is the shortest after which the     Model bench at tt, ss and ff
       its static levels, which at ss still                  idle exit's opening frames as a normal one.  (doc/notes/wake_strobe_ready.rst).
       drift 6.4 ns after EN, and stopped the
       bench.
=====  ==========================================  ========  ===========================================  ==============================================

7. Trained lane
===============

The transistor lane now runs on the codes, slip and framing that lonar_top
trains on the model at the lane's corner. Building it found the faults
below, each with its repair.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
TL-1   The model's delay table was one strobe      major     Each stepped deck's first code is measured   tests/test_model.py with a 290 ps line; the
       period short from code 64 at ss, so the               from the deck's first CK_IN edge, as the     lane at ss compares at the lag that a search
       trained lane at ss erred on 64 of 128 bits            delay bench does                             finds.
       at the RTL's lag while a lag two bits                 (doc/notes/model_delay_table_wrap.rst).
       earlier was error-free.
TL-2   At ff and 5 Gb/s with pins at +-30 ps       major     lonar_deskew passes over an edge whose       tests/lonar_deskew_tb.sv (run by
       training ended no_window, because the                 centre falls outside codes 0 to 127; the     tests/test_rtl.py); make train CORNER=ff
       centre rule never fell back to the upper              controller writes HALF_WINDOW_5G for its     RATE=5 SKEW=30.
       edge of the run from code 0.                          corner
                                                             (doc/notes/train_5g_edge_choice.rst).
TL-3   The model's idle deck found no operating    minor     The idle deck and fe_rin.sp start from       The trained lane at ss_cold
       point at ss_cold, so the lane bench                   their own tt operating point, scaled to the  (runs/lane_crossed_ss_cold.log).
       stopped there once fe_rin converged.                  supply
                                                             (doc/notes/lane_fe_rin_nodesets.rst).
=====  ==========================================  ========  ===========================================  ==============================================

In the CI run of ``runs/ci_benches_1225390.log`` the trained lane was error-free
at tt, ss and ff at the lags that the RTL's slip and the model's framing
give (16, 15 and 17 bits), and a search over every lag found the same
lags. Training chose ZQ codes 14, 27 and 4 and delay codes 68, 74 and 39
for the lane's pin, with slips 0, 15 and 1, and the RCK edges that carry
the compared bits lay at least 260, 163 and 336 ps from every QR and QF
transition. model_agreement held at 0.9, 5.0 and 1.3%.

8. Wires
========

No analog block is drawn, so the lane's margins are taken again with every
wire capacitor doubled to 0.30 fF, at tt and ss and, for the delay line, at
ff. ``make wires`` runs those benches at both wire loads and writes the
table of every margin (``runs/wires_table.rst``, with every run's figures
in ``runs/wires.log``) and the margin plot
(``doc/plots/wires_margins.png``). Its runs were made on a7634a7, whose
cells and benches are those of the table's commit e860f18. The first
``make wires`` on this machine stopped its four lane runs on a missing
cocotb and its plot on a missing matplotlib. Both were installed, the four
lane runs were made again, and the table was written from the runs in
``build/wires`` (``WIRES_REUSE=1``).

With doubled wires the trained lane stays error-free at tt and ss, its eye
at ss moves from 383.1 to 383.8 mV and 0.863 UI, its margins stay within
3.6 ps of those at 0.15 fF, and the model agrees within 3.0%. The
termination, the ZQ comparator, the idle exit and the margin estimate do
not move. The sampler resolves 20 mV in 44.7 ps at ss. The delay line stays
monotonic at every corner, with 172.7 ps of range at ff, but its largest
step at ss is 3.76 ps and its group changes stay below one fine step. The
strobe duty-cycle error at ss grows from 5.70 to 6.48 ps, and the rising
RCK edge comes within 42.5 ps of a QF transition at ss and code 127. The
rows left open are in the pending list.

With the specification's wire load, the whole CI run of
``runs/ci_run_8891d33.log`` met every row that was met before (20 of 26,
the six flow rows open) and caught the four planted faults. The delay
bench ran its capture deck at ff and code 0, the lane was error-free at
tt, ss and ff, and the sampler resolved 20 mV in 39.3 ps at ss.

Two blocks had no room for wiring, and changing them found the faults
below.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
CM-4   With doubled wires the delay line stepped   major     Fine units of 4-fin gate loads behind 3-fin  make wires (runs/wires_table.rst): monotonic
       back 1.2 ps at every tap change at ss                 switches, fine inverters of 21 and 12 fins   at tt, ss and ff at both wire loads (smallest
       (smallest step -1.83 ps, largest 3.92 ps),            behind a 7-fin input inverter, and coarse    step 0.55 ps), range at ff 156.3 and 172.7
       because about 37% of a fine step was wire             capacitors of 5 and 4 fins with a 3-fin      ps. The step at ss with 0.30 fF (3.76 ps)
       against 15% of a coarse step.                         second inverter, so that both steps carry    and the group changes' steps against the fine
                                                             the same share of wire                       step (0.65 to 0.80) stay listed
                                                             (doc/notes/delay_wire_tracking.rst). The     (wires_delay_step_ss, wires_delay_tap_change).
                                                             range at ff falls to 156 ps, so training     Delay bench in CI at 0.15 fF.
                                                             sweeps every code.
CM-5   The sampler resolved 20 mV in 59.4 ps at    minor     Buffer PMOS of 4 fins, the feedback PMOS of  make wires (runs/wires_table.rst): 44.7 ps at
       ss with doubled wires, against 60 ps.                 each NOR next to the output, and NMOS        ss with 0.30 fF, 25% inside the row, worst
                                                             followers that lift the rising latch output  offset 11.1 mV. Sampler bench in CI.
                                                             with its partner's fall
                                                             (doc/notes/sampler_wire_resolve.rst).
WR-1   The delay bench's sweep deck found its      minor     The sweep and chain decks hold the loads'    The delay bench at every corner in CI, with
       operating point only through dynamic gmin             DC state with CK low as nodesets             stepping off in the sweep parts, the chain
       stepping, and with a changed line not at              (LOAD_STATE in lonar/delay.py), the line's   run and the seeds. The chain deck with EN
       all, because its samplers and dividers had            unselected group muxes' stack nodes at VDD,  low still needs dynamic gmin stepping at ss
       no nodesets.                                          and the chain's front end, gate and          (listed, delay_decks_op_plain).
                                                             reference divider at known levels
                                                             (see the note on the delay bench decks
                                                             without stepping).
WR-2   With the range at ff down to 156 ps, a 10   major     SWEEP_LIMIT_10G resets to 127 (QF stays 104  tests/lonar_deskew_tb.sv (run by
       Gb/s sweep to code 97 covered 119 ps at               ps from the rck rise at code 127 at ss). At  tests/test_rtl.py); the logic bench's
       ff, and the 5 Gb/s window of about 190 ps             5 Gb/s lonar_deskew takes the end code of    deskew_5g case and the trained lane at every
       can cover the whole sweep or leave both               the longer run when neither centre falls     corner in CI.
       centres outside it.                                   inside the sweep, and the middle of a sweep
                                                             that passes everywhere. HALF_WINDOW_5G
                                                             resets to 62 codes for the line's 1.53 ps
                                                             mean step at tt.
WR-3   The delay bench at ff stopped on its        blocker   The capture distance deck holds only the     The delay bench at ff in the CI run of
       capture deck at code 0, which found no                demuxes and their outputs as initial         ``runs/ci_run_8891d33.log`` (capture
       operating point with the line as sized for            conditions and leaves the samplers to the    distances in ``runs/signoff_ci.log``).
       doubled wires, so the spec check ended in             operating point (doc/notes/
       ERROR.                                                delay_capture_ff_operating_point.rst).
WR-4   With doubled wires the rising RCK edge      minor     The sweep ends at the first failing code     make wires at ss (runs/wires_table.rst)
       lies 42.5 ps from a QF transition at ss               after every pin's whole window (R5-5,        (doc/notes/capture_sweep_limit_wires.rst).
       and code 127, against the capture rule's              section 11).
       60 ps, because the line's range at ss
       grows to 292 ps while the sweep limit
       stays at 127 for ff.
=====  ==========================================  ========  ===========================================  ==============================================

9. Byte
=======

The logic trained every pin, and the logic bench passed all twelve cases,
but each case judged one pin at a time against references that shared the
RTL's framing, so faults between the pins and between the logic and the
termination were not seen. A read of the RTL found the five faults below,
and the lane's pin no longer followed the trained codes. Every data case of
the logic bench now compares whole bytes, word j of the eight pins
together, at the place that the model's own sampling instants give, and
four cases were added. ``make logic_faults`` puts each repaired fault back
into a copy of the tree and runs the cases that must catch it
(``runs/logic_faults.log``).

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
RL-1   At 10 Gb/s the rck toggle that the gate     major     The first rck edge sets a level that         Logic case gate_postamble (trainings at both
       check synchronised ran at the controller              rst_div clears, synchronised to clk,         rates with postambles of 24 and 28 periods)
       clock's rate and read as a constant, so               collected through the read and its drain,    and the timeout case, in CI
       training passed only on an odd count of               and judged after the drain                   (runs/ci_run_412caae.log). With the toggle put
       postamble edges.                                      (doc/notes/logic_gate_check_alias.rst).      back the 28-period training at 10 Gb/s ends
                                                                                                          gate_timeout (runs/logic_faults.log).
RL-2   A pin whose first data bit fell in the      major     Each finder reports its first bit's whole    tests/lonar_byte_tb.sv (first bits at 15, 16,
       word before the others' took its slip                 position. lonar_byte takes the word before   17 and 31, a set one word apart, and a spread
       modulo 16 and delivered every word one                the latest pin's as the byte's boundary,     that ends byte_spread), run by
       word clock ahead of the rest.                         every slip is 0 to 31 from there, the        tests/test_rtl.py. Logic case byte at tt, ss
                                                             gearbox keeps 48 bits, and pins more than    and ff, both rates, the model's skews and the
                                                             one word apart end byte_spread               pins over 30 ps, in CI
                                                             (doc/notes/logic_byte_word_boundary.rst).    (runs/ci_run_412caae.log). With per-pin slips
                                                                                                          put back the byte testbench fails 40 checks,
                                                                                                          and the byte case does not, because the
                                                                                                          model's first bits fall in one word at every
                                                                                                          corner (runs/logic_faults.log).
RL-3   One ZQ code fed fe_term and zq_replica, so  major     lonar_zq keeps a result register, loaded     Logic case zq_during_reads (searches on 36 and
       a search during reads stepped the live                when a search ends ok. term_code follows     20 Ohm while reads run, a training with
       termination and a search out of range left            it, or ZQ_OVERRIDE with MODE[4], and moves   MODE[4]) in CI, with every termination change
       code 0 or 31 on it.                                   only after the gate has been shut for        watched in every case, and the lane at tt, ss
                                                             GATE_SHUT_CLOCKS with rd_gate low. rx_slice  and ff on rx_slice's TERM port
                                                             has a separate TERM port                     (runs/ci_run_412caae.log). With the search
                                                             (doc/notes/logic_zq_live_termination.rst).   code put back on fe_term the case fails
                                                                                                          (runs/logic_faults.log).
RL-4   The first opening after idle exit came at   minor     The wake-up ends on the clock that takes     Logic cases idle_10g and idle_5g, with rd_gate
       WAKE_CLOCKS + 2, and a read whose rd_gate             its last count, and the gate may open on     raised in the clock before the WAKE_CLOCKS-th
       rose in between was dropped.                          that clock                                   and the gate opening exactly 16 clocks after
                                                             (doc/notes/logic_first_opening.rst).         en (runs/ci_run_412caae.log). Both fail with
                                                                                                          the old count (runs/logic_faults.log).
RL-5   A write of the rate or a lower sweep limit  minor     The rate and the limit are taken at the      Logic case mode_change in CI
       during training wrapped the sweep through             start of training, and the sweep ends at or  (runs/ci_run_412caae.log). With the limit read
       127 to 0.                                             above the limit                              live the sweep took 159 results and ended at
                                                             (doc/notes/logic_sweep_mode_write.rst).      30 (runs/logic_faults.log).
R4-1   The lane carried pin 7's skew at every      minor     The lane takes the pin with the largest      lane_pin equal to largest_code_pin at tt, ss
       corner, while the largest trained code was            trained code at its own corner, and          and ff, pins 4, 1 and 1 at codes 97, 62 and 74
       another pin's.                                        compares at the lag that the byte's word     (runs/ci_run_412caae.log).
                                                             boundary and the pin's slip give.
R4-4   Pending rows carried figures of earlier     minor     make crossed was run again (section 4).      The pending list against the CI run
       runs, and one row listed a deck that ran              crossed_delay_step_ss_cold left the list,    (runs/ci_run_412caae.log) and
       clean.                                                crossed_delay_ss_rc_low keeps only the       runs/crossed_*.log.
                                                             duty-cycle error, and the zq bench's stop
                                                             at ss_rc_low was added.
=====  ==========================================  ========  ===========================================  ==============================================

One choice departs from the plan. The plan has the termination code change
only with the gate shut, as a delay code does, and a pending delay code
holds the next read off. A pending termination code does not, so a search
during back-to-back reads drops none of them. It waits for a gap in which
the gate has been shut for GATE_SHUT_CLOCKS with rd_gate low, and a
controller that never leaves such a gap keeps the old code until it does.

A first whole CI run, on 3e438cf, ended its spec check in ERROR, because
the reset testbench's wildcard connection found no net for the new
term_code port. The testbench now counts term_code among the outputs
(d43854e), and that run was stopped in its fault stage. A run on d43854e
was stopped after three minutes to take the shared testbench files of
412caae. The whole run of
``runs/ci_run_412caae.log`` then met every row met before (20 of 26, the
six flow rows open) and caught the four planted faults, in 1540 s of wall
time and 170.3 CPU minutes on 8 cores. The crowding of ngspice runs in CI
(R4-2) is taken up in section 10.


10. Sign-off cost
=================

Every ngspice and Icarus process of every bench now holds one of the
machine's core slots while it runs (doc/notes/ci_core_slots.rst). The lane's
runs take a free slot first, the delay bench's capture decks next, and the
rest by the start of their bench and then in the order they asked. The
whole CI run on a clean clone of 7a4ffac (``runs/ci_run_7a4ffac.log``, every
figure in ``runs/signoff_ci.log``) met every row met before, 22 of 28 with
the two rows of the project's own below (the six flow rows open), and
caught the four planted faults, in 1396 s of wall time and 162.4 CPU
minutes on 8 cores. A watch that sampled the machine every second through
the tests and the sign-off run saw at most 8 simulators at once in 1369
samples. The spec stage took 1138 s and the faults 198 s. The following
table gives each bench's CPU minutes in that run and in the run on 412caae,
at tt, ss and ff.

==============  ========================  ========================
Bench           412caae                   7a4ffac
==============  ========================  ========================
lane            12.0 / 15.5 / 13.1        15.2 / 19.4 / 16.1
delay           21.1 / 17.9 / 20.7        17.5 / 16.9 / 19.8
sampler         3.5 / 3.2 / 3.5           1.3 / 1.3 / 1.2
sampler_timing  (in the sampler bench)    2.7 / 2.5 / 2.6
zq              1.9 / 2.0 / 2.0           2.4 / 2.6 / 2.5
model           1.8 / 1.6 / 1.8           2.3 / 2.2 / 2.2
logic           12.2                      14.0
==============  ========================  ========================

Every figure that both runs print lies within 0.1 ps or 1% of the other,
most of them equal to the printed digit. The capture distances moved by at
most 0.072 ps (doc/notes/delay_bench_cost.rst), the logic bench's model
fields by at most 0.016 ps (doc/notes/logic_bench_cost.rst), and the
sampler timing bench printed the figures that the sampler bench printed
before. The CPU of one deck moves by a tenth to a quarter with the load on
the other cores, so the lane, which runs the same decks, took more CPU
minutes in the run on 7a4ffac.

Three choices depart from the plan. The sampler bench holds the offset
seeds and the resolve deck alone, because the planted sampler fault reruns
it at every corner, and the aperture, demux slack and framing decks form
the sampler timing bench. signoff runs only the benches that a row reads,
so that bench carries the rows demux_slack (at least 0 ps) and
framing_mismatches (at most 0 bits) of the project's own, with the aperture
as a stretch row. The planted ZQ fault runs the three logic cases that
catch it (zq, zq_from_idle and zq_out_of_range) on the ZQ table at tt alone,
as a fault with its own command, in place of a rerun of the whole logic
bench.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
R4-2   CI had no room for the flow: up to 28       major     Core slots for every simulator, the lane     The CI run on 7a4ffac
       ngspice processes shared 8 cores, each                first and the capture decks next; the        (``runs/ci_run_7a4ffac.log``): at most 8
       lane transient ran at half a core, and                sampler fault's rows on a bench of their     simulators at once, 1396 s and 162.4 CPU
       the faults reran whole benches                        own; the ZQ fault on its three cases; the    minutes, faults in 198 s, each bench's start,
       (2939 s and 335.5 CPU minutes on                      delay bench's capture decks at one whole     wall time, CPU and queued minutes printed.
       a7634a7).                                             deck a code from a shared idle state; the    The delay bench (17.5 / 16.9 / 19.8 CPU
                                                             logic bench's characterisation cut to what   minutes against 15) and the logic bench (14.0
                                                             its cases read and its cases run side by     against 10) stay listed (delay_bench_cpu,
                                                             side.                                        logic_bench_cpu) after three attempts each.
SC-1   The sampler timing bench, split off the     major     Rows of the project's own read its demux     The CI run on 7a4ffac, 22 of 28 rows, the
       sampler bench, did not run in CI, because             slack and framing, and a stretch row its     timing figures equal to those of 412caae
       no row read it (the run on 6a51def,                   aperture.                                    (``runs/signoff_ci.log``).
       ``runs/ci_run_6a51def.log``).
SC-2   In the run on 6a51def the zq bench,         minor     Waiters of one priority queue by the start   The CI run on 7a4ffac: no bench near its
       asking in stages, queued behind later                 of their bench's process first.              time-out (the zq bench at ss took 851 s of its
       benches at each stage and took 945 s for                                                           30 minutes, behind the lanes' transients and
       2.4 CPU minutes.                                                                                   the capture decks).
=====  ==========================================  ========  ===========================================  ==============================================

The delay and logic benches cannot be cut further without changing their
figures. Every deck of both runs at its largest time step at nearly every
point, so its cost follows its simulated time, and no larger step kept the
figures within 0.1 ps. The capture decks each simulate the 1.8 ns wake-up
wait twice, in the clock run and in the whole deck, because no start from a
saved state kept the first sampling instants. With the lane's transients on
cores of their own the spec stage now ends near its CPU minutes divided by
the cores, so the stock flow's time adds to the run's wall time about as
its own CPU minutes divided by the threads it takes.


11. Flow
========

The design-review findings R5-1 and R5-3 to R5-7 came from reading
lonar_top as the flow times and builds it. The stock ORFS asap7 flow now
builds the logic (``flow/run.sh``, the flow bench of ``signoff/lonar.toml``)
at the slow and fast corners with a 5% derate. In the whole CI run on a
clean clone of 44daacd (``runs/ci_run_44daacd.log``, every figure in
``runs/signoff_ci.log``) it met every flow row: setup slack 8.28 ps at slow
and 8.63 ps at fast, hold slack 41.45 ps and 12.98 ps, no route violation.
The flow bench started with the run and took 26.8 minutes and 71.4 CPU
minutes, within the plan's 90, and the run ended SIGNOFF PASS, all 28 rows
met and the five planted faults caught, in 1936 s of wall time and 229.9
CPU minutes on 8 cores, with at most 8 simulators at once in 1874 samples.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
R5-1   Eight FIFOs, each with its own pointers     major     One FIFO for the byte, 128-bit entries,      ``tests/lonar_fifo_tb.sv`` (the controller
       and word-clock flop, can release one                  one write and one read pointer, one Gray     clock at several phases against RCK, whole
       pin's word a clock after the others'.                 synchroniser pair; one word-clock flop       bytes compared); every logic case; the
                                                             (negedge RCK) on a kit buffer that the       synthesis check asserts word_clock_driver.
                                                             eight gearboxes share.
R5-2   A read whose rd_gate rose inside the hold   major     A rising rd_gate with the gate open shuts    Logic case back_to_back: reads at the
       of the read before ran on that read's                 it for one clock, so RST_DIV resets the      datasheet's least spacing and later in the
       dividers and gearboxes and landed four                dividers and gearboxes in the static         hold at 10 and 5 Gb/s, every byte whole at the
       bits off the trained slip.                            strobe, and the gate reopens by the opening  trained boundary (runs/logic_bench.log);
                                                             rule. Such a read needs two clocks plus 600  tests/lonar_top_tb.sv. With the shut taken out
                                                             ps (3.8 ns) of rd_gate lead, and the logic   the case fails (runs/logic_faults.log).
                                                             datasheet gives the least spacing of two
                                                             reads (section 6).
R5-3   The RD_GATE lead did not count the logic's  minor     The SDC bounds clk to GATE_EN at 500 ps      The flow's report of named paths (clk to
       own delay to GATE_EN.                                 and the logic datasheet's lead rule adds     gate_en at both corners), inside the flow's
                                                             it: one clock plus 600 ps (2.2 ns).          setup rows; the logic bench's reads lead by
                                                             400 ps missed by 72 ps at ss (note           2.4 ns.
                                                             flow_gate_en_rst_div).
R5-4   RST_DIV's release about 70 ps before the    major     Recovery and removal timed against RCK       The flow's report of named paths (RST_DIV's
       first RCK edge could be taken false.                  with the 66 ps quiet time, never a false     recovery and removal at both corners),
                                                             path; the history and word flops, which      inside the setup and hold rows.
                                                             load zeros at the first rise either way,
                                                             one period later (a multicycle with its
                                                             reason); one shared word-clock flop.
R5-5   The sweep always ended at the limit         minor     The sweep ends at the first code at which    make wires WIRES_ONLY=delay:ss
       register (127), so with doubled wires the             every pin has a whole window, or at the      (runs/wires_table.rst): 155.1 and 134.6 ps
       rising RCK edge lay 42.5 ps from a QF                 limit, an AND of deskew's registered whole   at 0.15 and 0.30 fF up to reach codes 102
       transition at ss and code 127, against                flags two clocks after each result; the      and 88. Logic case sweep_end at ss (end at
       60 ps.                                                delay bench's capture decks run from code 0  code 85, read error-free,
                                                             to the reach code, two UI above code 0, of   runs/logic_sweep_end.log);
                                                             its own sweep                                tests/lonar_top_tb.sv (early end, a lower
                                                             (doc/notes/capture_sweep_limit_wires.rst).   limit, no whole window) in tests/test_rtl.py.
R5-6   The CI simulator watch counted every        minor     The watch counts only the descendants of     ``tests/test_cores.py``: a simulator outside
       simulator on the machine.                             the CI run's process (``--root``).           the run's process tree is not counted.
R5-7   The byte's boundary and slips took 4432     major     lonar_byte takes one pin a clock (18         The flow's setup rows at slow and fast with
       ps in one clock.                                      clocks) while the found positions are        no timing exception on the path;
                                                             held; the PRBS error counts, reg_rdata,      ``tests/lonar_byte_tb.sv`` and the byte
                                                             the gate hold compare and the deskew         logic case; the sdc_units fault's timing
                                                             outputs registered.                          before placement.
FL-1   The tree builder crashed on the word        major     word_clock_driver is a buffer (BUFx4),       The flow bench reaching the routed figures
       clock declared at an inverter's output.               which the stock CTS step keeps.              (note flow_word_clock_driver).
FL-2   signoff starts benches in the order of the  major     ``make test`` runs signoff with -j 24, so    The CI run on 44daacd: the flow bench
       specification's rows, the flow's last,                every bench starts at once and the core      started with the run and ended after 1609 s,
       eight at a time, so the flow started 27               slots order the simulators and flow steps;   the whole run took 1936 s; the reset bench
       minutes into a CI run on ecb51a8; with                each bench's time-out counts its wait for    ended inside its time-out (note
       every bench started at once, the reset                slots (60 minutes, the lane 90).             ci_flow_start_order).
       bench timed out in the queue (6d6b847).
=====  ==========================================  ========  ===========================================  ==============================================

R5-2 and R5-5 were repaired in the logic after that run, so the routed
figures above are those of the RTL before both repairs. Their rows give
the cases and runs that cover each.


12. Release
===========

The last repairs before the release are listed below. R5-2 and R5-5 have
their rows in section 11.

=====  ==========================================  ========  ===========================================  ==============================================
ID     Failing case                                Severity  Fix taken                                    Covered by
=====  ==========================================  ========  ===========================================  ==============================================
FL-3   With both repairs in the RTL, RST_DIV's     major     The capture flops' release is timed to the   ``make flow`` on 754242e (``runs/flow.log``):
       recovery at a gearbox capture flop missed             second rck rise, as the history and word     setup slack 5.43 ps at slow and 11.72 ps at
       the first rck rise by 13.4 ps at slow                 flops' was, because the first capture        fast, hold 39.10 ps and 10.81 ps, no route
       (``runs/flow_attempt_6.log``), where                  holds preamble samples only (note            violation; the flow bench of every CI run.
       44daacd met it by 8.3 ps.                             flow_rst_div_capture_release).
ZQ-1   The zq bench's search from idle stopped at  minor     The time step is held through every ZQ       ``make crossed CROSSED_BENCHES=zq``, every
       ss_rc_low on a time step too small.                   decision, and the replica's leg nets get     crossing recorded in
                                                             nodesets (note zq_idle_decision_step).           ``runs/crossed_zq_<corner>.log``.
FM-1   ``make train RATE=5`` on a machine          minor     Every make target installs                   ``tests/test_train.py``: the report with
       without matplotlib lost its figures and               requirements.txt (with matplotlib) on        matplotlib hidden prints every figure and
       overwrote its record.                                 first use; the figures are printed before    fails; ``make train RATE=5`` from a clean
                                                             a plot is drawn, and a plot that fails       clone (``runs/train_tt_5g.log``).
                                                             fails the target.
=====  ==========================================  ========  ===========================================  ==============================================

The whole CI run on a clean clone of 5722237, which holds every repair of
this section and R5-2 and R5-5, ended SIGNOFF PASS with all 28 rows met and
the five planted faults caught, in 1599 s of wall time and 184.0 CPU
minutes on 8 cores (``runs/ci_run_5722237.log``, ``runs/signoff_ci.log``).
The delay bench took 11.8 to 13.7 CPU minutes a corner there, within its
15, after the plain operating points of its decks (note
delay_decks_operating_point_plain), and the logic and reset benches 11.1
against their 10, which stays listed.

The 5 Gb/s lane, a stretch row with no signoff bench, ran at tt on the
codes that lonar_top trained at 5 Gb/s with no bit error in 128 bits
(``make lane RATE=5``, ``runs/lane5_tt.log``).
