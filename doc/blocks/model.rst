.. ===========================================================================
.. model.rst    Bit-by-bit receive model and its characterisation
.. ===========================================================================

Receive model
=============

1. Design
---------

``lonar/model.py`` holds a bit-by-bit model of the byte lane: eight DQ pins
and the strobe pair, from the far-end drivers to the sampler decisions. Each
pin is the middle trace of three coupled traces of the channel's line table,
with its two neighbours carrying their own PRBS7. Every parameter is measured
at the corner by block simulations in the same bench run, and none is typed
in or kept between runs. Pin skews are drawn once from the seed
``SKEW_SEED`` (0x5EED), uniformly over 30 ps, and shifted so that pin 3, the
transistor lane's pin, has none.

A DQ bit reaches the sampler through four parts:

1. The far-end driver is a Thevenin source. Its EMF steps between E_low and
   E_high with the edge shapes measured on the tx_driver cell, behind a
   source resistance R_s.
2. The channel is the coupled line of ``lonar/channel.py`` solved from its
   RLGC equations, with both 200 fF pads, R_s at the near end and the
   termination's input impedance Z_in(f) at the far end.
3. The receive cascade maps the pad voltage less the trip point V_T to the
   sampler input less VREF.
4. The decision is taken at the sampling instant with the threshold at zero.

2. Equations
------------

The inductance and capacitance matrices of n coupled traces are
L = l (I + k_l A) and C = c(f) (I - k_c A), where A is the adjacency matrix
of the traces (ones beside the diagonal). Both are polynomials in A, so they
share its eigenvectors T, and every mode m with eigenvalue a_m is a scalar
line with (K_s being the skin coefficient)

  z_m = R_dc + K_s (1 + j) sqrt(f) + j 2 pi f l (1 + k_l a_m)

  y_m = j 2 pi f c(f) (1 - k_c a_m)

Each mode's ABCD matrix carries a shunt pad at both ends, and its far-end
transfer is H_m = 1 / (A + B / Z_in + R_s (C + D / Z_in)). The far-end
voltages are V_far = V_T + T diag(H_m) T^T (E - V_T), evaluated by FFT on a
0.5 ps grid. With one trace and 40 Ohm at both ends, 2 H equals S21 of
``lonar.channel.s21``.

The cascade is two real poles, a delay and a soft limit. With u the pad
voltage less V_T and X, U their spectra:

  X(f) = U(f) e^(-j 2 pi f t_d) / ((1 + j f / f_1)(1 + j f / f_2))

  y = V_sat tanh(G x / V_sat) + y_0

A fitted pole above 1 THz is held at 1 THz, where it no longer acts.

The sampling instants follow the strobe. The model finds the rising
crossings of DQS_t over DQS_c at the receive pads from the strobe pair's
own line, and places each CK edge at that crossing plus the phase phi_CK
measured on transistors at code 0, plus the line's added delay at the delay
code. CKB edges use phi_CKB. The sampler decides at the clock's mid
crossing plus the aperture offset t_a.

3. Parameters
-------------

Each parameter comes from one deck run by ``characterise(ctx, zq_code,
delay_code, full)`` in its own folder under the bench folder, as listed in
the following table.

================  =============================  ============================================
Parameter         Symbol                         Run and measurement
================  =============================  ============================================
driver            E_high, E_low, R_s, edges      ``model_tx``: tx_driver into 40 and 80 Ohm
                                                 to mid-rail, solved for the Thevenin source
                                                 at every instant
termination       V_T, Z_in(f)                   ``model_fe``: operating point and AC sweep
                                                 (10 MHz to 100 GHz) of the DQ front end at
                                                 rest, with the source and pad removed
cascade           G, V_sat, f_1, f_2, t_d, y_0   ``model_fe``: 32 bits of PRBS7 through a
                                                 40 Ohm source shaped by the line, fitted by
                                                 damped Gauss-Newton (at most 80 rounds)
aperture          t_a                            ``model_aperture``: one sampler, the data
                                                 edge moved 2 ps a cycle from -20 to +30 ps
                                                 about CK, flip point of the decisions
clock phases      duty error, phi_CK, phi_CKB    ``model_gck_phase_10g``: the pads driven by
                                                 tx_driver through the strobe line, strobe
                                                 legs to GCK with EN high, the gate opened
                                                 in a 3 UI preamble, phases over three
                                                 strobe periods from 1.2 ns after it. Full
                                                 runs ``model_ck_phase_10g`` and ``_5g``
                                                 through the delay line at code 0 instead,
                                                 with the samplers, dividers and reference
                                                 divider as the clock load
idle exit         strobe path wake-up, RCK and   ``model_wake_10g_*``: the wake-up deck of
                  CK4 after each opening         section 4, at 10 Gb/s for both rates
VREF wake         VREF settling and trace        ``model_vref_N``: vref_replica with the ZQ
                                                 tap and the samplers' reference devices
idle current      I_idle                         ``model_idle`` plus ``model_wake_10g_*``
                                                 before EN rises
added delay       line delay at the code         ``delay_line.sp`` at code 0 and at the
                                                 code (full characterisation only)
ZQ node table     32 nodes, trip points, tap,    the zq bench's node decks at every code
                  offset                         (full characterisation)
ZQ tap            tau, idle level                ``lonar.zq.read_tap`` and the corner's
                                                 rscale, cscale and cwire, and VREF's trace
                                                 at EN (full characterisation)
delay table       line delay at every code       ``model_delay_table_0`` and ``_64``
                                                 (logic characterisation, section 10)
capture timing    first CK, CK4 and RCK edges    ``lonar.wake.capture_timing``, the second
                                                 opening of the wake-up deck (section 4)
================  =============================  ============================================

Every deck is built from the lane top ``cells/rx_slice.sp`` with the
instances that the measurement does not need left out, so it follows the
cells as they change. The front-end and VREF decks carry the samplers' input
devices in place of whole samplers, because a StrongARM left evaluating
equal inputs has no operating point and a whole sampler doubles the run.

4. Idle exit
------------

The logic leaves idle by raising EN with the preamble gate shut. It waits
the wake-up time (the register WAKE_CLOCKS, in controller clocks of 1.6 ns)
and raises GATE_EN only in the static part of the next read preamble, at
least 100 ps before the first rising strobe edge. On idle entry the gate
is shut before EN falls. GATE_EN therefore never rises while strobe_amp is
still waking, so no partial GCK pulse reaches the reference divider or the
pin dividers.

The wake-up time is the later of two times after EN rises: VREF within
2 mV of its final value, and the strobe path's wait. The VREF deck is rerun
four times longer each time, at most eight runs, until VREF moves by less
than 0.5 mV over the last half of the run, so that a settling time of
microseconds is measured as a number. A run that never settles fails. The
strobe path's wait is the shortest whole number of controller clocks, in
doublings from one, after which the idle exit's first opening frames as a
normal one (section 4's deck). WAKE_CLOCKS must cover the wake-up time at
ss.

The first read after idle exit carries its first data bit at

  t_bit = ceil(t_wake / T_clk) T_clk + 2.5 ns + 2 T_dqs

after EN, with T_clk the 1.6 ns controller clock, the 2.5 ns static
preamble and two strobe periods T_dqs of toggling preamble. The first
error-free word then follows the word clocks up to that bit, the two words
that fill the demux and gearbox, and the word itself:

  words = ceil(t_bit / T_word) + 2 + 1

where T_word is 1.6 ns at 10 Gb/s and 3.2 ns at 5 Gb/s. The model then
checks the 16 bits of that word on the lane's case with the threshold moved
by VREF's remaining error, and moves on a word at a time (at most 4096) until
one is error-free. The rows idle_exit_10g and idle_exit_5g allow 64 words.
With a 1 nF VREF capacitor (the planted faults) VREF needs about 1.3 us
to come within 2 mV, so the count passes 64 words at both rates before
any word is checked.

``lonar/wake.py`` runs the wake-up deck at 10 Gb/s on transistors. The
pads are driven by tx_driver through the strobe line, and the deck holds
the strobe legs (fe_term and fe_gain on each leg), strobe_amp,
preamble_gate, the reference divider, the pin's delay line at code 0 with
its rising and falling dividers, and the pin's sampler pair as the clock
load, with their inputs held apart. The deck starts from the idle
operating point (EN low, gate shut, strobe static low), found from the
nodesets of that known state with a 1 GOhm shunt on every node, and steps
at 1.5 ps. Its sequence is as follows:

1. EN rises at 0.2 ns with the gate shut and the strobe static low.
2. After one controller clock, GATE_EN rises, 200 ps ahead of the first
   rising strobe edge. The strobe toggles for three periods with GATE_EN
   high, GATE_EN falls, and the strobe toggles for two more periods
   before it stops low.
3. After 2.5 ns of static strobe, GATE_EN rises 200 ps ahead of the first
   rising edge again and the strobe toggles for three periods. This is the
   normal opening, with EN long high.

After each opening the deck measures RCK rise less the pin's CK4 rise,
modulo four strobe periods (800 ps at 10 Gb/s), and which GCK and CK edges
raised the first RCK and CK4. An extra reference count would move the idle
exit's figure by one strobe period against the normal opening's. The wait
is doubled, at most three runs, while the two openings differ in those
edges or by more than 1 ps in RCK less CK4. The strobe legs' static levels
were first required to settle within 2 mV instead, and at ss they still
drifted by about 1 mV a nanosecond 6.4 ns after EN without moving the
framing, so that rule failed a good wake-up
(doc/notes/wake_strobe_ready.rst). One deck serves both rates, because
the wake-up does not depend on the rate and the first edges after an
opening of a 5 Gb/s deck agreed with the 10 Gb/s deck's within 0.1 ps at
tt.

``capture_timing(ctx, zq_code, rate)`` gives the normal opening's first
edges at code 0 in seconds from the first rising strobe crossing at the
pads (DQS_t less DQS_c) after GATE_EN rises, as listed in the following
table. Later edges follow the strobe period, and only rck_minus_ck4 is
taken modulo the rate's own four strobe periods. The reference divider and both
of the pin's dividers are released by the same RST_DIV. The demux is not in
the deck, so the timing holds no first QR or QF change.

=================  ====  ====================================================
Key                Unit  Meaning
=================  ====  ====================================================
gck_first          s     first GCK rise at mid-rail
rck_first          s     first RCK rise at mid-rail
ck_first           s     first CK rise of the pin's line at code 0
ck4_first          s     first CK4 rise of the rising-sampler divider
ck4_edge           --    0-based index of the CK rise that raised it
rck_edge           --    0-based index of the GCK rise that raised RCK
rck_minus_ck4      s     RCK rise less CK4 rise, modulo four strobe periods
=================  ====  ====================================================

5. Timing margin estimate
-------------------------

``timing_margin_ui`` is an estimate at a bit error rate of 1e-12 and is not
a simulated error rate. It assumes 1 ps rms of random jitter and 2 mV rms of
noise at the sampler input, both Gaussian (7.03 sigma each side). The
sampler offset is taken at the specification's limit of 20 mV, and the
trained code is taken half of the specification's 3 ps step from the centre,
because the model bench runs neither the sampler's mismatch search nor the
delay line's code sweep.

All eight pins are run with their skews. Each pin is trained as the logic
would train it, with its rising sampler at the centre of its open eye. The
falling sampler follows at the duty-cycle error measured between the true
and complement clocks. At each sampler and each sign of the half step, a bit must lie
20 mV + 14.1 mV beyond the threshold on its own side, and 7.03 ps of jitter
is taken from each side. The margin is twice the smaller side of the worst
pin and sampler, in UI of 100 ps.

6. Figures
----------

``python3 -m lonar.characterise`` is the command bench ``model``. It characterises
only what idle exit and the margin estimate need (full=False) and prints the
following figures.

========================  ====  ==================================================
Figure                    Unit  Meaning
========================  ====  ==================================================
idle_exit_words_10g       word  first error-free word after idle exit, 10 Gb/s
idle_exit_words_5g        word  the same at 5 Gb/s
wake_up_ns_10g, _5g       ns    wake-up time, the least that WAKE_CLOCKS covers
vref_settle_ns            ns    VREF within 2 mV after EN
strobe_wait_ns            ns    the strobe path's wait, gate shut
rck_minus_ck4_idle_ps     ps    RCK rise less CK4 rise after the idle exit's opening
rck_minus_ck4_normal_ps   ps    the same after the normal opening
rck_minus_ck4_shift_ps    ps    idle exit's figure less the normal opening's
opening_gck_shift_ps      ps    first GCK edge of the idle exit less the normal one's
idle_current_ua           uA    receive supply current with EN low
timing_margin_ui          UI    estimated margin at 1e-12
timing_left_ps, _right    ps    sides of the worst case, jitter taken off
duty_error_ps             ps    CKB rise after CK rise less one UI
cpu_minutes               min   CPU time of the bench and its simulations
========================  ====  ==================================================

The results below are from the model bench in one run of ``bash .ci/run``
on a clean clone (``runs/signoff_ci.log``). The timing margin is the
estimate of section 5. The clock phase deck starts from rest (``uic``),
because at ff and -40 C ngspice finds no operating point for it. The clock
phase and wake-up decks step at 1.5 ps, as the lane's sending run does
(doc/notes/lane_time_step.rst). The idle current is read from the wake-up
deck before EN rises, so it holds the reference divider, the delay line,
the pin's dividers and its sampler pair as well.

=========================  ===========  ===========  ===========
Figure                     tt           ss           ff
=========================  ===========  ===========  ===========
idle_exit_words_10g        6            7            6
idle_exit_words_5g         5            6            5
wake_up_ns_10g, _5g        1.60         2.03         1.60
vref_settle_ns             1.30         2.03         0.84
strobe_wait_ns             1.6          1.6          1.6
rck_minus_ck4_idle_ps      725.47       698.67       743.76
rck_minus_ck4_normal_ps    725.50       698.67       743.94
rck_minus_ck4_shift_ps     -0.03        0.00         -0.18
opening_gck_shift_ps       -3.17        -0.61        -3.92
idle_current_ua            111.7        390.3        4.7
timing_margin_ui           0.614        0.579        0.629
ZQ code                    14           28           4
CPU (min)                  2.98         2.83         3.10
=========================  ===========  ===========  ===========

After the idle exit every first edge comes up to 3.9 ps earlier than after
a normal opening, because the strobe legs are still settling, but RCK and
the pin's CK4 move together, so the framing is the same.

The capture timing at tt after the normal opening is given in the
following table, from a run of the model bench on its own
(``python3 -m lonar.characterise --corner tt --folder build/wake/tt``, two
workers), with a 5 Gb/s deck beside it. The bench now runs the 10 Gb/s deck
alone and takes the 5 Gb/s capture timing from it.

=================  ==============  ==============  ==============
Key                10 Gb/s normal  10 Gb/s idle    5 Gb/s normal
=================  ==============  ==============  ==============
gck_first (ps)     58.5            55.3            58.4
rck_first (ps)     79.0            75.8            78.9
ck_first (ps)      131.8           128.7           131.8
ck4_first (ps)     153.5           150.3           153.4
ck4_edge           0               0               0
rck_edge           0               0               0
=================  ==============  ==============  ==============

With VREF's decoupling written 1n for 1p (the planted faults vref_decap_10g
and vref_decap_5g, same CI run), VREF needs about 1.3 us to settle and the
bench gives 810, 1266 and 522 words at 10 Gb/s and 407, 635 and 263 at
5 Gb/s at tt, ss and ff, all past 64.

Against the transistor lane at its own codes (lane bench, same run), the
worst of the model's errors on eye height, eye width and both margins is
1.4% at tt, 1.6% at ss and 0.8% at ff, so model_agreement (at most 20%) is
met. Two faults had held it at 30 to 46% in the run before: the lane's
first bits were taken before VREF and the front end had settled, and the
model's clock phases were read before the strobe chain had settled
(doc/notes/lane_power_up_state.rst, doc/notes/model_clock_phase_settling.rst).
A copy of the model with 20 ps planted in every clock edge misses the row
(``make model_insertion``, ``runs/model_insertion_tt.log``).

7. Use by the lane
------------------

The lane takes its model from ``lonar.train.corner_params``, which runs
``characterise(ctx, zq, 0, full=True)`` (the strobe chain at 5 Gb/s and the
ZQ node table added) beside the stepped decks of the delay table, and
trains lonar_top on it. ``lane_eye(params, rate, shifts)`` runs the lane's
own read (``stimulus.lane_read``: PRBS7 seeds 0x7F on the victim, 0x35 and
0x4A on the neighbours, the static and toggling preamble and 128 data
bits, each trace at its skew) to a waveform at the sampler input and
applies ``lonar.measure.eye`` and ``lonar.measure.margins`` as the lane
does, at the model's own sampling instants at the trained code.
``zq_search(params)`` gives the code that a 5-bit binary search settles on
from the node table and the comparator offset.

8. Reads with the preamble
--------------------------

``read_burst(params, rate, data=None, count=128)`` builds one read of the
byte as the far end sends it (the architecture, section 4). The strobe is
held low for at least 2.5 ns (25 UI at 10 Gb/s, 13 UI at 5 Gb/s), toggles
for two periods of preamble, runs edge-aligned with the burst, and toggles
for 24 periods of postamble before it returns low. Every DQ pin is low
outside the burst. The pattern comes from ``lonar.stimulus.read_pattern``,
which the lane can share.

A training read sends PRBS7 on each pin from its own seed, the first data
bit of the burst being the first bit that the generator produces. The
traces beside pin 0 and pin 7 carry PRBS7 from 0x7F and 0x3D in the same
burst. The seeds are given in the following table.

=====  ====  ====  ====  ====  ====  ====  ====  ====  ========  ========
Trace  0     1     2     3     4     5     6     7     beside 0  beside 7
=====  ====  ====  ====  ====  ====  ====  ====  ====  ========  ========
Seed   0x35  0x4A  0x11  0x5B  0x26  0x63  0x1C  0x48  0x7F      0x3D
=====  ====  ====  ====  ====  ====  ====  ====  ====  ========  ========

Each pin's sampler input is computed as in the margin estimate, from the
pin's own skew and its two neighbours, and the strobe's crossings at the
pads come from the strobe pair's own line. The returned ``Burst`` holds the
time grid (0 at the start of the static strobe), the eight sampler inputs,
the bits sent, the pin skews and the rising and falling pad crossings.
GATE_EN is taken to rise 1 ns before the first rising crossing
(``Burst.gate_open``), inside the static part.

9. Sampling and framing
-----------------------

``capture(params, burst, codes, offset=0, en_time=None, stale=0)`` gives the
words that the gearbox captures from a burst with each pin's line at its
delay code. CK edge k follows the k-th rising pad crossing after the
opening by L + D(c), where D(c) is the line's delay at code c over code 0
and L is the steady phase phi_CK placed in the strobe period that the
capture timing's first CK edge gives. The two must agree within a quarter
of a strobe period, or the capture fails. CKB edge k follows CK edge k by
(phi_CKB - phi_CK) modulo the strobe period, about one UI. Each sampler
decides at its clock's rise plus t_a, with the threshold at zero or at the
given offset (one value, one a pin, or one a pin and sampler).

The demux follows its datasheet (section 3). CK4 rises on CK edges
E_j = e + 4j, where e is the capture timing's ``ck4_edge``. Word j holds in
Q3 the bit taken at E_j and in Q2, Q1 and Q0 those taken one, two and three
edges earlier. Bits from before the opening read as ``stale``, which is 0
after any earlier read because DQ is low through its postamble. A word
reaches the outputs at CK edge E_j + 1 plus t_q, where t_q is 55 ps (from
the demux datasheet) unless the capture timing gives the first QR and QF
change. The falling sampler's words follow CKB in the same way.

RCK rise i lies at rising pad crossing r + 4i plus the reference divider's
latency, both from the capture timing. At each RCK rise the gearbox takes
the latest word that changed before it, and ``ordered_bits(capture, pin)``
lists a pin's bits in the gearbox's order QR.Q0, QF.Q0, QR.Q1, QF.Q1, ...,
QR.Q3, QF.Q3. ``Capture.margin`` gives, for each pin and sampler, the
smallest distance from an RCK rise to a word change.

The capture timing is a dictionary for each rate, with times after the
first rising strobe crossing at the pads after GATE_EN rises, at code 0,
as listed in the following table.

============  ========  ===================================================
Key           Default   Meaning
============  ========  ===================================================
ck_first      none      first CK rise (s)
rck_first     none      first RCK rise (s)
ck4_edge      0         index of the CK rise that raises the first CK4
rck_edge      0         index of the GCK rise that raises the first RCK
qr_first      t_q       first change of QR (s)
qf_first      t_q       first change of QF (s)
============  ========  ===================================================

For a read after the idle exit, ``en_time`` (EN's rise on the burst's time
axis) moves each decision threshold by VREF's remaining error at the
instant, from ``vref_trace``. A gate that opens before EN plus the first
full-swing GCK edge fails the capture, because the model holds no clock for
that time.

10. Eyes, codes and the delay table
-----------------------------------

``pin_eyes(params, burst)`` measures each pin's eye on a read as the lane
measures its own (``lonar.measure.find_bit_times`` and ``eye``) and gives
the centre of the eye's open run for the first data bit as a time on the
burst's axis. ``sampling_offsets(params, burst, codes)`` gives each
sampler's instant less that centre, modulo one UI in [-UI/2, UI/2), as the
circular median over the burst. ``centre_codes(params, burst)`` gives each
pin's code nearest its centre over the whole table. ``line_delay(params,
code)`` reads the table, or without one gives 0 at code 0 and
``added_delay`` at ``delay_code``.

The delay table is measured on the delay bench's sweep deck, with the line
loaded by two samplers and two dividers, at a 2 ps step. One transient
steps through codes 0 to 7 (the fine codes on coarse stage 0) and then
through codes 8 to 56 at fine 0, and a second through codes 64 to 120 at
fine 0, each tap change waiting until the last edge has left the line. The
table is then built as coarse plus fine:

  D(8k + f) = D(8k) + D(f) - D(0)

Against the delay bench's 128-code table at tt (``runs/signoff_ci.log``)
the rule is within 0.37 ps at every code (largest at code 14) and 0.14 ps
rms, and the measured codes lie within 0.32 ps of the bench's. The two
runs took 2.5 CPU minutes at tt with two workers.

11. ZQ with the tap's settling
------------------------------

The comparator's tap is settled only long after EN, because it hangs on
two resistors to VREF and VDD with a large capacitor (review case LP-2),
and VREF is off in idle. The model gives the tap t seconds after EN as

  V_tap(t) = V_tap,settled + (V_tap,idle - V_tap,settled) e^(-t / tau)

with its idle level before EN. The time constant is the two resistors in
parallel times the tap capacitor and its wire, scaled by the corner:

  tau = R_high R_low / (R_high + R_low) rscale (C_tap + c_wire) cscale

which is 0.75 us at tt. The idle level follows VREF's step at EN,
V_tap,idle = V_tap,settled + (VREF_idle - VREF_final) R_high / (R_high +
R_low). ``zq_decision(params, code, t)`` is 1 when the node at the code,
with the comparator offset, lies above V_tap(t), as zq_out is.

The replica's resistance at each code follows from its node against the
40 Ohm resistor and its own trip point V_T, and the nodes for another
external resistor R follow from it:

  R_in(c) = 40 (V_node(c) - V_T(c)) / (VDD - V_node(c))

  V_node,R(c) = V_T(c) + (VDD - V_T(c)) R_in(c) / (R_in(c) + R)

``zq_nodes_for(params, R)`` gives those nodes, and ``zq_settled_code(params,
R)`` the code that the search settles on with the tap settled.

12. Use by the logic bench
--------------------------

``characterise_for_logic(corners, folder)`` in ``lonar/characterise.py``
returns one ``Params`` for each corner and the CPU minutes of all corners
together, which run side by side. At tt it first runs the zq bench's node
decks at the codes that lonar_zq's search visits, then ``characterise`` in
full at that code (which gives the capture timing from its wake-up deck),
then the delay table. The search on the full node table must give the same
code. At ss and ff it measures only the timing and framing: the clock
phases through the line at 10 Gb/s, the aperture, the delay table and the
capture timing, at the code that the corner's own search finds, since the
lone read that needs those corners runs at 10 Gb/s. The channel, cascade,
wake-up and ZQ fields at those corners are those of tt, and they hold no
5 Gb/s clock phase. Each corner's decks run in
``build/logic_model/<corner>`` or in a given folder, and ``Params`` can be
pickled to hand the parameters to the cocotb bench.

In the CI run of ``runs/signoff_ci.log`` the characterisation of the three
corners took 20.0 CPU minutes of the logic bench's 20.9. The largest parts
are the wake-up deck at each corner, which gives the capture timing, the
two stepped delay-table decks at each corner and the clock phase decks. In
a run of the bench under ``signoff sim`` the wake-up deck took 160 to 170 s
of wall time at each corner and the two delay-table decks 70 to 90 s each,
read from their run folders' times. The architecture, section 7,
plans 10 minutes for the logic bench and the reset test together, so the
logic bench is listed as ``logic_bench_cpu``.

13. Limits of the model
-----------------------

The following parts are approximate:

- The termination is linear, with its small-signal impedance at rest.
- The driver's source resistance is the mean of its high and low states.
- Each pin sees two neighbours only, and the end pins' outer neighbours
  carry PRBS7 of their own with no skew.
- The clock phases are kept modulo one strobe period. The wake-up and
  clock phase decks drive the strobe pads from tx_driver through the
  strobe line (doc/notes/wake_deck_breakpoints.rst).
- Noise, jitter and sampler offset enter only the margin estimate, not the
  lane's case.
- The GCK phase deck loads GCK with inverters of the same fins as the
  delay line's and reference divider's clock devices, in place of the
  cells. The CK and wake-up decks keep the samplers, dividers and reference
  divider themselves. The wake-up deck holds one pin's line, not eight.
- The model bench takes the duty-cycle error at GCK, without the delay line,
  to save a deck through the line.
- The idle current covers the DQ front end, VREF, the strobe path, the
  reference divider and one pin's delay line, dividers and samplers. The
  other pins, the demuxes and the ZQ path are not in it.
- In a read, every CK edge after an opening lies at the steady clock
  phase. The capture timing only chooses the strobe period it falls in, so
  a first edge slower than the rest is not modelled.
- The demux outputs change 55 ps after the CK edge that follows E, from
  the demux datasheet, where the capture timing gives no first change.
- At ss and ff the logic characterisation keeps the channel, cascade,
  wake-up and ZQ fields of tt.

14. Verification
----------------

``tests/test_model.py`` checks the single-trace transfer against
``lonar.channel.s21``, a sine through the FFT path against the transfer, a
one-pole step and a delayed step with known answers, the soft limit, a fit
that recovers a known cascade, the Thevenin solution of the driver, the
settling, full-swing, phase, flip and margin helpers on signals with known
answers, idle-exit words for known wake-up times (with the wait rounded to
whole controller clocks), the fixed skews, and garbled parameters, which
must fail.

``tests/test_wake.py`` checks the wake-up deck's schedule (the gate opened
in the static strobe, the static gap before the second opening), RCK less
CK4 modulo four periods in both orders, the CK and GCK edge that raised a
divider output, the first edges of an opening on clocks with known
times, the strobe path's ready time on a known settling and its latest
node in both orders, and clocks that are missing or a strobe that starts
after GATE_EN falls, which must fail.

For reads and framing it checks the read pattern (static strobe, two
toggling periods, burst, postamble, DQ low outside), the training seeds, a
read on the model that is low outside the burst and decodes every bit at
each pin's eye centre, the demux grouping with Q3 the latest bit, the
gearbox order of QR before QF, the capture on a synthetic burst whose bits
are known at every instant (the stream after six stale bits, the RCK edge
times and distances to the word changes, the older word when RCK comes
before a change, a later first CK4 edge, a code that adds one UI, threshold
offsets and VREF's error after EN), sampling offsets against a known eye
for both samplers, the tap's settling and the time at which a decision
turns, the nodes for 20 and 80 Ohm against hand-worked values, and the
coarse-plus-fine table rule. Garbled data, timing, codes and tables must
fail.

The planted faults ``tests/faults/vref_decap_10g.patch`` and
``tests/faults/vref_decap_5g.patch`` write VREF's decoupling capacitor as
1n. The model bench must then report more than 64 words at both rates.
