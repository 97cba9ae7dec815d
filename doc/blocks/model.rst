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
GCK wake          first full-swing GCK edge      ``model_gck_10g_*``, ``model_gck_5g_*``:
                                                 strobe legs to GCK, EN and GATE_EN rising
                                                 with the strobe running
VREF wake         VREF settling and trace        ``model_vref_N``: vref_replica with the ZQ
                                                 tap and the samplers' reference devices
idle current      I_idle                         ``model_idle`` plus the operating point of
                                                 ``model_gck_10g_*``, EN low
added delay       line delay at the code         ``delay_line.sp`` at code 0 and at the
                                                 code (full characterisation only)
ZQ node table     32 nodes, tap, offset          ``lonar.zq.node_table`` (full
                                                 characterisation, when it exists)
================  =============================  ============================================

Every deck is built from the lane top ``cells/rx_slice.sp`` with the
instances that the measurement does not need left out, so it follows the
cells as they change. The front-end and VREF decks carry the samplers' input
devices in place of whole samplers, because a StrongARM left evaluating
equal inputs has no operating point and a whole sampler doubles the run.

4. Idle exit
------------

The wake-up time is the later of two times after EN rises: VREF within
2 mV of its final value, and the first full-swing GCK edge (from below 10%
to above 90% of VDD) with the strobe running. The VREF deck is rerun four
times longer each time, at most eight runs, until VREF moves by less than
0.5 mV over the last half of the run, so that a settling time of
microseconds is measured as a number. A run that never settles fails.

The first error-free word follows the first word clock after the wake-up
time, the two words that fill the demux and gearbox, and the word itself:

  words = ceil(t_wake / T_word) + 2 + 1

where T_word is 1.6 ns at 10 Gb/s and 3.2 ns at 5 Gb/s. The model then
checks the 16 bits of that word on the lane's case with the threshold moved
by VREF's remaining error, and moves on a word at a time (at most 4096) until
one is error-free. The rows idle_exit_10g and idle_exit_5g allow 64 words.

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
wake_up_ns_10g, _5g       ns    wake-up time used
vref_settle_ns            ns    VREF within 2 mV after EN
gck_first_edge_ns_10g     ns    first full-swing GCK edge after EN
idle_current_ua           uA    receive supply current with EN low
timing_margin_ui          UI    estimated margin at 1e-12
timing_left_ps, _right    ps    sides of the worst case, jitter taken off
duty_error_ps             ps    CKB rise after CK rise less one UI
cpu_minutes               min   CPU time of the bench and its simulations
========================  ====  ==================================================

The results below are from the model bench in one run of ``bash .ci/run``
on a clean clone (``runs/signoff_ci.log``). The timing margin is the
estimate of section 5. The strobe-chain decks start from rest (``uic``),
because at ff and -40 C ngspice finds no operating point for them, and the
idle current is read from the wake-up transient before EN rises. The clock phase and
GCK wake-up decks step at 1.5 ps, as the lane's sending run does
(doc/notes/lane_time_step.rst).

=========================  ===========  ===========  ===========
Figure                     tt           ss           ff
=========================  ===========  ===========  ===========
idle_exit_words_10g        4            5            4
idle_exit_words_5g         4            4            4
wake_up_ns_10g, _5g        1.30         2.03         0.84
idle_current_ua            49.5         347          2.4
timing_margin_ui           0.614        0.579        0.629
ZQ code                    14           28           4
CPU (min)                  2.90         2.94         3.05
=========================  ===========  ===========  ===========

With VREF's decoupling written 1n for 1p, the planted faults vref_decap_10g
and vref_decap_5g move the idle exit past 64 words at every corner, and CI
catches both.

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

The lane calls ``characterise(ctx, zq, 0, full=True)``, which adds the
strobe chain at 5 Gb/s and the ZQ node table. ``centre_delay(params, rate)``
gives the delay that puts the rising sampler's instant on the middle of the
model's eye, and the lane takes the delay code nearest it, with the line's
added delay at that code from ``benches/delay_line.sp``. ``lane_eye(params,
rate)`` runs the lane's own case
(PRBS7 seeds 0x7F on the victim, 0x35 and 0x4A on the neighbours, an 8 UI
strobe preamble and 167 bits) to a waveform at the sampler input and
applies ``lonar.measure.eye`` and ``lonar.measure.margins`` as the lane
does, at the model's own sampling instants. ``zq_search(params)`` gives the
code that a 5-bit binary search settles on from the node table and the
comparator offset.

8. Limits of the model
----------------------

The following parts are approximate:

- The termination is linear, with its small-signal impedance at rest.
- The driver's source resistance is the mean of its high and low states.
- Each pin sees two neighbours only, and the end pins' outer neighbours
  carry PRBS7 of their own with no skew.
- The clock phases are kept modulo one strobe period. The wake-up decks
  drive the strobe pads through 40 Ohm from a source shaped by the line,
  and only the clock phase decks use tx_driver and the strobe line itself.
- Noise, jitter and sampler offset enter only the margin estimate, not the
  lane's case.
- The GCK decks load GCK with inverters of the same fins as the delay
  line's and reference divider's clock devices, in place of the cells. The
  CK decks keep the samplers, dividers and reference divider themselves.
- The model bench takes the duty-cycle error at GCK, without the delay line,
  to stay near two CPU minutes a corner.
- The idle current covers the DQ front end, VREF and the strobe path to GCK.
  The delay line, samplers, dividers, demuxes and the ZQ path, which only
  leak with their clocks stopped, are not in it.

9. Verification
---------------

``tests/test_model.py`` checks the single-trace transfer against
``lonar.channel.s21``, a sine through the FFT path against the transfer, a
one-pole step and a delayed step with known answers, the soft limit, a fit
that recovers a known cascade, the Thevenin solution of the driver, the
settling, full-swing, phase, flip and margin helpers on signals with known
answers, idle-exit words for known wake-up times, the fixed skews, and
garbled parameters, which must fail.

The planted faults ``tests/faults/vref_decap_10g.patch`` and
``tests/faults/vref_decap_5g.patch`` write VREF's decoupling capacitor as
1n. The model bench must then report more than 64 words at both rates.
