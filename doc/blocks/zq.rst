.. ===========================================================================
.. zq.rst    ZQ calibration loop and its search logic
.. ===========================================================================

ZQ calibration
==============

1. Design
---------

The termination code is found against the external 40 Ohm resistor. The pad
of zq_replica, a copy of fe_term loaded by a copy of fe_gain's input stage,
is pulled to VDD through the resistor, so the ZQ node sits at
V_T + (VDD - V_T) R/(R + 40), where R is the replica's resistance at the
high data level. zq_comparator compares that node (INP) with a tap between
VREF and VDD (INN). The tap is two resistors, ztap_high from VDD to the tap
and ztap_low from the tap to VREF, decoupled to VSS. Their values are
parameters of the ``.subckt rx_slice`` line of the lane top, and the
decoupling capacitor is the one placed there.

Rin falls as the code rises, so the node falls with the code. The code that
calibration selects is the lowest code whose node lies below the tap, which
is the first code at which the comparator output (high when INP is above
INN) goes low. The tap ratio carries half a step, so that code lies within
half a step of the target.

lonar_zq runs the search. On a start it powers the replica and waits for
the tap to settle, and for each trial code it clocks the comparator and
takes its answer a fixed time later. The search sets the five bits MSB first and keeps a bit when the
comparator reads high. The largest code read high is then known, and the
result is the next code up. When no bit was kept, code 0 has not been tried,
so it is tried last. The replica is switched off when the search ends.

2. Ports
--------

The module is ``rtl/lonar_zq.sv`` and runs on the controller clock. Its
ports are given in the following table.

=============  =========  =====  ===============================================
Port           Direction  Width  Function
=============  =========  =====  ===============================================
clk            in         1      controller clock, 625 MHz
rst_n          in         1      asynchronous reset, active low
start          in         1      starts a calibration when the block is not busy
settle_clocks  in         16     clocks from start to the first comparison, from
                                 a register (reset value 4096)
step_clocks    in         8      clocks from a code step to the next
                                 comparison, from a register (reset value 64)
zq_out         in         1      comparator OUT, high when the ZQ node is above
                                 the tap (asynchronous, two flip-flops)
zq_en          out        1      ZQ_EN of zq_replica, high while busy
zq_ck          out        1      ZQ_CK of zq_comparator
zq_code        out        5      ZQ[4:0] of zq_replica, the trial code while
                                 busy and the last one after done
found_code     out        5      result of the last search that ended ok,
                                 16 after reset, which lonar_top applies to
                                 fe_term (TERM[4:0]) with the gate shut
busy           out        1      a search is running
done           out        1      high from the end of a search to the next start
status         out        2      result of the last search (section 3)
=============  =========  =====  ===============================================

The module has one parameter, given below.

=========  =======  ========================================================
Parameter  Default  Meaning
=========  =======  ========================================================
ANSWER     4        clocks for which zq_ck is high at each comparison
=========  =======  ========================================================

zq_comparator has no ready output. Its SR latch holds the decision while
ZQ_CK is high, so lonar_zq takes zq_out at a fixed time. The answer is
zq_out as it stood two clocks (3.2 ns) after the zq_ck rise, read through
the two synchroniser flip-flops at the end of the ANSWER clocks.

3. Operation
------------

The comparator's INN tap hangs on ztap_high to VDD and ztap_low to VREF,
with 10 pF to VSS, which gives a time constant of 0.75 us at tt and
0.95 us at ss. VREF is off in idle, where the tap rests near VDD. On a
start, zq_en rises, the first trial code is set and the block waits
settle_clocks + 1 clocks before the first zq_ck rise, 6.55 us with the
reset value. VREF settles only once EN is high, so EN of the front end is
taken high no later than start.

Each comparison keeps zq_ck high for ANSWER clocks, and one more clock
sets the next trial code. The next zq_ck rise follows step_clocks + 1
clocks later (104 ns with the reset value). The comparator's input filter
needs 15 ns after each code step, so step_clocks must be at least 9 at
625 MHz. A search visits five codes, or six when code 0 is tried, and it
ends settle_clocks + 6 + (n - 1)(step_clocks + 6) clocks after the clock
that takes start, where n is the number of visits. With the reset values a
search of five visits takes 4382 clocks (7.01 us).

The following table gives the codes and status at the end of a search.

======  =======  =================================  ===========================
Status  Name     Condition                          zq_code
======  =======  =================================  ===========================
0       ok       the node falls below the tap       lowest code below the tap
                 between two codes
1       low      the node is below the tap at       0
                 code 0
2       high     the node is above the tap at       31
                 code 31
======  =======  =================================  ===========================

A search that ends ok also loads found_code. A search that ends low or
high leaves found_code as it was, so the termination keeps the last good
code. A start while busy is ignored.

4. Testbench
------------

``python3 -m lonar.zq`` is the command bench ``zq`` of the sign-off
configuration. At one corner it runs the following steps:

1. The nominal ZQ node and the replica's own trip point at all 32 codes, and
   the tap, from one deck per code with the comparator as the node's load.
   The supply of the 40 Ohm resistor is swept from the trip point up to VDD
   in five steps, and the node is read at VDD.
2. The RTL search in Icarus on that table, which gives the nominal code and
   its distance from each end.
3. A boundary case. The tap ratio is moved so that the node at the nominal
   code sits 0.5 mV above the tap, which makes the next code up the right
   answer. Here every decision the search asks for is one CK edge of the
   comparator on transistors, with the replica at the trial code and the
   moved tap. Each decision deck starts the replica from the state of the
   table's deck at the same code.
4. Twenty mismatch seeds. Each seed draws DELVTRAND for every device of
   fe_term, fe_gain, vref_replica, zq_replica and zq_comparator, each
   instance with its own draws. The comparator offset is found by an
   eight-step bisection over +-3 mV (23 uV resolution) on the seed's own tap,
   each trial one CK edge through 100 Ohm with 50 ps edges. The RTL search
   then runs on the seed's replica, and each code it visits is simulated on
   transistors, so the decision is node - tap > offset. Each of these node
   decks starts from the nominal state at its code. fe_term is then
   measured at the code found.
5. The ZQ path from idle, run beside the seeds and described below.
6. The reference-resistor current with EN low (the zq_off testbench).

The RTL search is compiled once with Icarus (``tests/lonar_zq_tb.sv``
around ``rtl/lonar_zq.sv``). The testbench drives settle_clocks and
step_clocks (4096 and 64 unless set with ``+settle`` and ``+step``), feeds
the comparator from a table of decisions and stops at a code that has none.
The bench then simulates that code and runs the testbench again, so only
the codes the RTL visits are simulated. The table's answer reaches zq_out
0.7 ns after the zq_ck rise, and OUT holds between comparisons. Every run
prints the time of each change of zq_en, zq_ck and zq_code, and the number
of clocks from start to done, which must equal the count of section 3 for
the codes visited.

Rin is measured with the pad open (small-signal, a 1 A ac current) and as
chords to the pad levels through 40 Ohm to 0 V and to VDD. The chords come
from DC sweeps of the source from the trip point to each rail, in 20
steps, because at ff with high passives Newton did not reach the next point
of a five-step sweep.

The comparator error is the shift of the calibrated resistance that the
offset causes, in percent of that resistance, from the slope of the node
dV/dR = (VDD - V_T) 40/(R + 40)^2. R is the replica resistance at which the
node equals the seed's tap, and V_T is the seed's replica trip point. The
spread of Rin is (max - min)/mean of the small-signal Rin over the seeds.

Every deck starts its operating point from nodesets of the enable logic,
with every other net of a stage at the trip point, and with gmin and source
stepping off. A deck whose log shows stepping or a transient operating
point fails the bench. A bisection trial, decision or
sweep that does not reach its end, a comparator that does not decide and a
missing or non-finite figure also fail it.

The ZQ path from idle is one transistor transient of vref_replica,
zq_replica, zq_comparator with its output inverter, the tap RC and the
40 Ohm resistor. It starts from the idle operating point (EN, ZQ_EN, ZQ_CK
and the code low, VREF off), found from nodesets of that state, in which
the replica's RF taps, switch nodes and headers sit at the pad and its
other nets at VSS. EN and
ZQ_EN rise at t = 0, and lonar_zq's own waveform from Icarus, with the
reset values of settle_clocks and step_clocks at 625 MHz, drives ZQ_EN,
ZQ_CK and ZQ[4:0] through PWL sources with 50 ps edges, behind 100 Ohm for
ZQ_CK and 200 Ohm for the others. At each answer time (two clocks after a
zq_ck rise) the bench reads OUT, and it requires that exactly one of SET_N
and RESET_N is low and that OUT agrees. Icarus first runs on the answers of
the DC table. When the transient answers a visited code differently, both
are run again with the answers seen, up to four passes, and a search whose
answers still disagree fails the bench. The transient uses Gear
integration with a charge tolerance of 1e-18 C and a largest step of
50 ns. From each zq_ck rise to its answer a PWL source without signal
places a breakpoint every 10 ps, which holds every step of a decision to
about 5 ps, well below the StrongARM's regeneration time constant (see the
notes on the time step of the ZQ idle transient and on the time step
through the ZQ idle decisions). The decision time runs from CK at half
VDD to the first of SET_N and RESET_N at half VDD. The tap error is the tap
at the first zq_ck rise less the tap of the DC table.

The bench also prints the tap's resistors and capacitor at the corner, as
read from the lane top and scaled by rscale and cscale, and their time
constant C R_high R_low/(R_high + R_low). The function ``tap_table`` returns
the same four values for the model.

The bench prints the following figures, each as ``name = number``.

=================================  =================================================
Figure                             Meaning
=================================  =================================================
zq_tap_v, zq_vref_v                nominal tap and VREF
zq_node_N_v                        nominal ZQ node at code N
zq_node_monotonic                  1 when the node falls at every code step
zq_code, zq_status                 nominal search result
zq_code_margin_low, _high          codes between the nominal result and each end
zq_boundary_placement_mv           node above the moved tap at the boundary code
zq_boundary_code, _expected_code   code found with the moved tap, and the right one
zq_boundary_table_disagreements    transistor decisions that differ from the table
code_seed_N, status_seed_N         search result of seed N
visits_seed_N                      codes the search of seed N visited
comparator_offset_mv_seed_N        comparator offset of seed N (INP - INN at the flip)
comparator_error_pct_seed_N        that offset as a shift of the calibrated R
vref_shift_mv_seed_N               VREF of seed N less the nominal VREF
replica_shift_mv_seed_N            replica trip point at the found code less nominal
rin_small_ohm_seed_N               fe_term small-signal Rin of seed N
rin_high_ohm_seed_N                chord at the high level of seed N
rin_low_ohm_seed_N                 chord at the low level of seed N
rin_ohm                            every Rin and chord of every seed, one a line
comparator_error_pct               largest comparator error magnitude of the seeds
comparator_offset_worst_mv         largest comparator offset magnitude of the seeds
rin_spread_pct                     (max - min)/mean of the small-signal Rin
seeds_out_of_range                 seeds whose status is not ok
ztap_high_ohm, ztap_low_ohm        tap resistors at the corner
ztap_cap_pf, tap_tau_ns            tap capacitor and time constant at the corner
zq_idle_code, zq_dc_code           code found from idle, and by the DC table
zq_idle_code_error                 zq_idle_code - zq_dc_code
zq_idle_status, zq_idle_passes     status from idle, and passes to agree
zq_idle_tap_start_v                tap at t = 0 (idle)
zq_idle_first_compare_us           first zq_ck rise after EN
zq_idle_tap_error_mv               tap at the first zq_ck rise less the DC tap
zq_idle_search_clocks              clocks from start to done
zq_idle_step_N_code, _answer       code and answer of comparison N
zq_idle_step_N_margin_mv           node - tap at the zq_ck rise, transient
zq_idle_step_N_dc_margin_mv        node - tap at the same code, DC table
zq_idle_step_N_decision_ps         decision time of comparison N
zq_idle_decision_worst_ps          longest decision time
zq_idle_time_points                time points of the last pass
zq_idle_cpu_s                      analysis CPU time of every pass
zq_off_current_ua                  reference-resistor current with EN low
cpu_minutes                        CPU time of the bench and its simulations
=================================  =================================================

5. Results
----------

The figures in this section are schematic results from runs on
2026-12-23, with fe_term's base leg of 312 units, ztap_high = 149.5 kOhm,
ztap_low = 150.5 kOhm and 10 pF in the lane top. tt, ss and ff come from ``make zq CORNER=NAME``, which runs
``signoff sim signoff/lonar.toml zq`` and records it in
``runs/zq_NAME.log``. Every row of the bench is met at the three corners.

The following table gives the nominal calibration and the boundary case.

====================================  =======  =======  =======
Figure                                tt       ss       ff
====================================  =======  =======  =======
Tap (V)                               0.5168   0.4922   0.5418
VREF (V)                              0.3323   0.3182   0.3473
Node at code 0 (V)                    0.5468   0.5406   0.5497
Node at code 31 (V)                   0.4874   0.4855   0.4880
Code found, status                    14, ok   27, ok   3, ok
Codes spare below / above             14 / 17  27 / 4   3 / 28
Boundary placement (mV)               0.500    0.500    0.500
Boundary code found / expected        15 / 15  28 / 28  4 / 4
Transistor decisions against table    agree    agree    agree
Reference current, EN low (uA)        0.143    2.65     0.050
Bench CPU (min)                       1.95     2.13     2.00
====================================  =======  =======  =======

The next table gives the mismatch run of 20 seeds. Ranges run from the
lowest to the highest seed. The specification's limits are 36 to 44 Ohm for
every Rin and chord (rin_cal) and 3% for the comparator error.

====================================  ==============  ==============  ==============
Figure                                tt              ss              ff
====================================  ==============  ==============  ==============
Code found                            13 to 15        26 to 28        3 to 4
Comparator offset (mV)                -1.18 to 1.23   -1.07 to 1.23   -1.23 to 1.23
Comparator error (%)                  -1.29 to 1.34   -1.23 to 1.42   -1.27 to 1.27
VREF shift (mV)                       -2.37 to 1.35   -2.33 to 1.39   -2.39 to 1.32
Replica trip shift (mV)               -0.46 to 0.46   -0.43 to 0.48   -0.39 to 0.47
Rin small-signal (Ohm)                38.59 to 40.22  39.14 to 40.45  38.75 to 39.81
Chord, high level (Ohm)               38.86 to 40.52  39.17 to 40.49  39.13 to 40.21
Chord, low level (Ohm)                39.41 to 41.11  40.30 to 41.68  39.34 to 40.43
Rin spread (%)                        4.15            3.28            2.67
Seeds out of range                    0               0               0
====================================  ==============  ==============  ==============

Every Rin and chord lies within 36 to 44 Ohm, and the worst comparator
error is 1.42% at ss. Every search visited five codes. The seeds leave
three codes spare at each end, with 0.42 code left at ss before a seed
would pick code 29 and 0.52 code at ff before one would pick code 2 (see
the note on spare ZQ codes at ss).

The following table gives the ZQ path from idle at the three corners.

====================================  ============  ============  ============
Figure                                tt            ss            ff
====================================  ============  ============  ============
Tap time constant (ns)                750.0         948.7         573.7
Tap at t = 0, idle (V)                0.6626        0.6173        0.7296
First comparison after EN (us)        6.555         6.555         6.555
Tap error, first comparison (mV)      0.052         0.236         0.004
Codes visited                         16 8 12 14    16 24 28 26   16 8 4 2 3
                                      13            27
Code from idle / DC table             14 / 14       27 / 27       3 / 3
Passes to agree                       1             1             1
Decision time (ps)                    367 to 472    508 to 674    257 to 339
Search, start to done (clocks)        4382          4382          4382
Time points, last pass                8620          8439          8887
Transient CPU, every pass (s)         13.5          12.9          14.1
====================================  ============  ============  ============

Every answer agrees with the DC table. The tap is still 0.24 mV above its
settled value at the first comparison at ss, and the smallest margin of a
comparison at the three corners is 0.16 mV (code 26 at ss, 0.33 mV in the
DC table). The largest decision time, 674 ps at ss, leaves 2.5 ns before
the answer is taken.

The bench was also run at each crossing of the specification's ranges,
outside sign-off (``make crossed CROSSED_BENCHES=zq``, which runs
``python3 -m lonar.zq --corner NAME`` and records it in
``runs/crossed_zq_NAME.log``). The following table gives the result over
the 20 seeds and the search from idle.

===========  ==========  ==============  ==========  ==========  ===========  ============
Crossing     Codes       Rin and chords  Comparator  Rin spread  Idle / DC    Decision
                         (Ohm)           error (%)   (%)         code         time (ps)
===========  ==========  ==============  ==========  ==========  ===========  ============
ss_cold      21 to 23    38.93 to 41.58  1.41        3.65        22 / 22      509 to 620
ff_hot       8 to 9      38.83 to 40.61  1.41        2.36        8 / 8        326 to 414
ss_rc_low    17 to 19    38.65 to 41.61  1.42        3.84        18 / 18      503 to 726
ff_rc_high   12 to 13    39.14 to 40.52  1.27        2.20        12 / 12      268 to 336
===========  ==========  ==============  ==========  ==========  ===========  ============

At every crossing the search from idle agreed with the DC table in one
pass. At ss_rc_low the node at code 17 lay 0.025 mV above the tap at its
comparison in the transient, against 0.043 mV in the DC table. The first
run at ss_rc_low, with the step left free, stopped at 6.89 us in the
fourth decision, which the held step repairs (see the note on the time
step through the ZQ idle decisions).

6. Limits
---------

The following points are not covered or not met.

- The search from idle can end one code away from the DC table while the
  tap still settles (0.24 mV high at the first comparison at ss), as it
  did at ss with the 305-unit base leg. The bench prints the difference
  and has no limit for it.
- The idle transient holds only the ZQ path. The samplers' reference
  inputs, which load VREF in the lane top, are left out.
- The idle transient runs with the nominal devices only, not with the
  mismatch seeds.
- The offset is found with one CK edge from the DC state. The tap error of
  repeated clocking (0.15 to 0.34 mV at 100 MHz and 50% duty, from the
  comparator testbench) is not in the comparator error.
- For the seeds, each decision combines the node of one run with the
  offset of another. Decisions of the comparator with the replica in one
  deck are made only in the nominal boundary case.
- The crossings are run by hand, once each, and not in CI.
