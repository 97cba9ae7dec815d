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

lonar_zq runs the search. On a start it powers the replica, and for each
trial code it waits a settle time, clocks the comparator and waits for its
answer. The search sets the five bits MSB first and keeps a bit when the
comparator reads high. The largest code read high is then known, and the
result is the next code up. When no bit was kept, code 0 has not been tried,
so it is tried last. The replica is switched off when the search ends.

2. Ports
--------

The module is ``rtl/lonar_zq.sv`` and runs on the controller clock. Its
ports are given in the following table.

==========  =========  =====  ==================================================
Port        Direction  Width  Function
==========  =========  =====  ==================================================
clk         in         1      controller clock, 625 MHz
rst_n       in         1      asynchronous reset, active low
start       in         1      starts a calibration when the block is not busy
zq_out      in         1      comparator OUT, high when the ZQ node is above the
                              tap (asynchronous, two flip-flops)
zq_valid    in         1      comparator has decided (asynchronous, only its
                              rising edge counts)
zq_en       out        1      ZQ_EN of zq_replica, high while busy
zq_ck       out        1      ZQ_CK of zq_comparator
zq_code     out        5      ZQ[4:0] of zq_replica and fe_term, the trial code
                              while busy and the result after done
busy        out        1      a search is running
done        out        1      high from the end of a search to the next start
status      out        2      result of the last search (section 3)
==========  =========  =====  ==================================================

The two parameters are given below.

=========  =======  ========================================================
Parameter  Default  Meaning
=========  =======  ========================================================
SETTLE     16       clocks from a code step to the rising edge of zq_ck
TIMEOUT    64       clocks allowed from the rising edge of zq_ck to an answer
=========  =======  ========================================================

zq_comparator has no ready output. The bench takes a decision as valid when
exactly one of the StrongARM outputs SET_N and RESET_N is low, and zq_valid
stands for that signal. Until the cell brings it out, zq_valid must come
from the integration, and the time-out can only catch a missing answer.

3. Operation
------------

A search visits five codes, or six when code 0 is tried. Each visit lasts
SETTLE + 1 clocks with zq_ck low, then zq_ck stays high until the answer
arrives through the synchronisers, which takes two to three clocks after
zq_valid rises. With the defaults a search takes about 106 clocks
(170 ns). The comparator's input filter needs 15 ns after each code step,
so SETTLE must be at least 10 at 625 MHz.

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
3       timeout  no rising edge of zq_valid within  16
                 TIMEOUT clocks
======  =======  =================================  ===========================

A start while busy is ignored. After a time-out the replica is switched off
and zq_ck is low, and the code is set to the middle of the range.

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
5. The reference-resistor current with EN low (the zq_off testbench).

The RTL search is compiled once with Icarus (``tests/lonar_zq_tb.sv``
around ``rtl/lonar_zq.sv``). The testbench feeds the comparator from a
table of decisions and stops at a code that has none. The bench then
simulates that code and runs the testbench again, so only the codes the
RTL visits are simulated.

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
zq_off_current_ua                  reference-resistor current with EN low
cpu_minutes                        CPU time of the bench and its simulations
=================================  =================================================

5. Results
----------

The figures in this section are schematic results. tt and ss come from
``signoff sim signoff/lonar.toml zq`` at each corner, and ff from
``python3 -m lonar.zq --corner ff``, all on the cells of the same day with
ztap_high = 149.5 kOhm, ztap_low = 150.5 kOhm and 10 pF in the lane top.
The termination cells were being redesigned while these runs were made, so
the figures hold only for that netlist, and the bench must be rerun when
the cells change. No run is kept in runs/.

The following table gives the nominal calibration and the boundary case.

====================================  =======  =======  =======
Figure                                tt       ss       ff
====================================  =======  =======  =======
Tap (V)                               0.5168   0.4922   0.5418
VREF (V)                              0.3323   0.3182   0.3473
Node at code 0 (V)                    0.5489   0.5424   0.5520
Node at code 31 (V)                   0.4885   0.4865   0.4891
Code found, status                    14, ok   28, ok   4, ok
Codes spare below / above             14 / 17  28 / 3   4 / 27
Boundary placement (mV)               0.500    0.500    0.500
Boundary code found / expected        15 / 15  29 / 29  5 / 5
Transistor decisions against table    agree    agree    agree
Reference current, EN low (uA)        0.141    2.62     0.049
CPU time (min)                        2.96     2.86     4.02
====================================  =======  =======  =======

The next table gives the mismatch run of 20 seeds. Ranges run from the
lowest to the highest seed. The specification's limits are 36 to 44 Ohm for
every Rin and chord (rin_cal) and 3% for the comparator error.

====================================  ==============  ==============  ==============
Figure                                tt              ss              ff
====================================  ==============  ==============  ==============
Code found                            14 to 15        27 to 29        4 to 5
Comparator offset (mV)                -1.39 to 0.55   -1.37 to 0.48   -1.42 to 0.62
Comparator error (%)                  -1.52 to 0.60   -1.58 to 0.55   -1.46 to 0.64
VREF shift (mV)                       -1.36 to 2.71   -1.37 to 2.67   -1.35 to 2.72
Replica trip shift (mV)               -0.23 to 0.50   -0.39 to 0.42   -0.25 to 0.63
Rin small-signal (Ohm)                39.19 to 40.03  38.99 to 40.29  38.52 to 39.57
Chord, high level (Ohm)               39.47 to 40.33  39.03 to 40.34  38.89 to 39.96
Chord, low level (Ohm)                40.04 to 40.91  40.14 to 41.51  39.10 to 40.19
Rin spread (%)                        2.12            3.26            2.65
Seeds out of range                    0               0               0
====================================  ==============  ==============  ==============

Every Rin and chord lies within 36 to 44 Ohm, and the worst comparator
error is 1.58% at ss. Every search visited five codes.

The bench was also run once at each crossing of the specification's ranges,
outside sign-off (``python3 -m lonar.zq --corner NAME``, recorded in
``runs/crossed_zq_NAME.log``). The following table gives the result over
the 20 seeds.

===========  ==========  ==============  ==========  ==========
Crossing     Codes       Rin and chords  Comparator  Rin spread
                         (Ohm)           error (%)   (%)
===========  ==========  ==============  ==========  ==========
ss_cold      22 to 23    39.45 to 41.38  1.63        1.85
ff_hot       9 to 10     38.63 to 40.39  1.57        2.33
ss_rc_low    18 to 19    39.21 to 41.41  1.58        1.97
ff_rc_high   13 to 14    38.97 to 40.33  1.46        2.16
===========  ==========  ==============  ==========  ==========

6. Limits
---------

The following points are not covered or not met.

- At ss the nominal code is 28 and one seed lands on 29, which leaves two
  codes spare above it, one fewer than the three the plan keeps at each
  end.
- zq_comparator has no ready output, so zq_valid has no source in the lane
  top (section 2).
- The offset is found with one CK edge from the DC state. The tap error of
  repeated clocking (0.15 to 0.34 mV at 100 MHz and 50% duty, from the
  comparator testbench) is not in the comparator error.
- For the seeds, each decision combines the node of one run with the
  offset of another. Decisions of the comparator with the replica in one
  deck are made only in the nominal boundary case.
- The crossings are run by hand, once each, and not in CI.
- ff was run by hand, not under signoff.
