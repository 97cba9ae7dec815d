.. ===========================================================================
.. demux.rst    Latch-tree 1:4 demultiplexer on CK2 and CK4
.. ===========================================================================

demux
=====

1. Design
---------

The demux turns one sampler's 5 Gb/s stream into four 1.25 Gb/s outputs
that change together once per CK4 period. It is built of ten static slot
latches. Each latch is a clocked inverter with three devices in series
(data, one phase of CK2, one phase of CK4), an output inverter and a
clocked keeper, so it is transparent for exactly one 200 ps slot of the
800 ps CK4 period and opaque for the other three.

The slots are named after the clock levels, counted from the CK4 rising
edge.

=====  =========  =========  ================================
Slot   CK2        CK4        Time after the CK4 rising edge
=====  =========  =========  ================================
s0     high       high       0 to 200 ps
s1     low        high       200 to 400 ps
s2     high       low        400 to 600 ps
s3     low        low        600 to 800 ps
=====  =========  =========  ================================

The first rank takes one bit each from D and closes at the end of its slot,
so one first-rank latch closes on every CK2 edge. The sampler changes D
20 to 40 ps after its own CK falling edge, which is midway between two CK2
edges, so each first-rank latch closes about 100 ps from the data edges on
either side. The second rank carries the two earliest bits over the next
CK4 rising edge. The output rank is transparent in s1 only, and its inputs
are all stable from before s1 until well after it, so Q3 to Q0 change once,
together, just after the CK2 falling edge in s1.

The following table lists the latches.

=========  =======  =======  =====  ===========================
Latch      Input    Output   Slot   Closes on
=========  =======  =======  =====  ===========================
first0     D        bit0     s3     CK2 and CK4 rising
first1     D        bit1     s0     CK2 falling
first2     D        bit2     s1     CK2 rising, CK4 falling
first3     D        bit3     s2     CK2 falling
delay2     bit2     late2    s3     CK2 and CK4 rising
delay3     bit3     late3    s3     CK2 and CK4 rising
out0       late2    Q0       s1     CK2 rising, CK4 falling
out1       late3    Q1       s1     CK2 rising, CK4 falling
out2       bit0     Q2       s1     CK2 rising, CK4 falling
out3       bit1     Q3       s1     CK2 rising, CK4 falling
=========  =======  =======  =====  ===========================

A plain tree of two latches on CK2 and four on CK4 cannot meet the 60 ps
rule, because CK4 only switches on CK2 rising edges, where the CK2-falling
latch reopens.

2. Ports
--------

The ports follow the cell rules.

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
D      in         Q of the sampler, 5 Gb/s
CK2    in         CK divided by 2, from the path's own divider
CK2B   in         complement of CK2
CK4    in         CK divided by 4
CK4B   in         complement of CK4
Q3     out        latest bit of the word
Q2     out        third bit
Q1     out        second bit
Q0     out        earliest bit of the word
VDD    supply     receiver supply
VSS    supply     ground
=====  =========  ==========================================================

Each of CK2, CK2B, CK4 and CK4B drives 30 fins of gate (one 2-fin data
stack device and one 1-fin keeper device in each latch). In the PRBS7 run
a CK2 rising edge drew 1.2 fF times VDD from its source at tt (1.0 fF at
ss, 1.4 fF at ff) and a CK4 rising edge 1.0 fF (0.8 fF, 1.1 fF), wire
load not included.

3. Output order and timing
--------------------------

Let E be the CK rising edge that raises CK4 (CK4 rises 15 to 40 ps after E,
by the divider contract). Q3 carries the bit that the sampler took at E,
and Q2, Q1 and Q0 carry the bits taken one, two and three CK periods
earlier, so Q0 is the earliest bit in time. All four outputs change
together after the CK2 falling edge that follows, and hold until the same
edge one CK4 period later. For the falling sampler every time is 100 ps
later, because its divider runs from CKB.

The following table gives the output change, measured in a PRBS7 run of
sampler, demux and divider stand-in sources with a 1 fF load on each
output.

=================================================  ======  ======  ======
Figure                                             tt      ss      ff
=================================================  ======  ======  ======
Q3 to Q0 change, after the CK4 rising edge (ps)    229     239     222
Latest change of the four, same reference (ps)     235     250     225
=================================================  ======  ======  ======

The outputs are therefore stable from 250 ps to 1022 ps after each CK4
rising edge at every corner, and the logic should capture them near 640 ps
after that edge (240 ps after the CK4 falling edge).

4. Latch margins
----------------

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

Every latch must close at least 60 ps from any data edge at its input. The
bench ``benches/sampler_demux.sp`` prints the slack of the first rank for
the rising and the falling sampler, each with a 20 mV and a full-swing
input. It places the divider edges 15 ps (early) and 40 ps (late) after
the clock of their path, and prints the worse of the two. Setup slack runs
from the data edge at D to the closing CK2 crossing, and hold slack from
that crossing to the next data edge.

The following table gives the printed figures.

===================================  ======  ======  ======
Figure (ps)                          tt      ss      ff
===================================  ======  ======  ======
``setup_slack_rise_20mv_ps``         85.5    75.4    92.0
``hold_slack_rise_20mv_ps``          86.6    93.8    81.5
``setup_slack_rise_full_ps``         85.5    75.5    92.0
``hold_slack_rise_full_ps``          86.6    93.7    81.5
``setup_slack_fall_20mv_ps``         85.5    75.4    92.0
``hold_slack_fall_20mv_ps``          86.5    93.7    81.5
``setup_slack_fall_full_ps``         85.5    75.5    92.0
``hold_slack_fall_full_ps``          86.5    93.7    81.5
===================================  ======  ======  ======

The PRBS7 run also gives the slack of every rank, worst over both divider
delays and over every latch of the rank. It drove 64 bits at 10 Gb/s into
the rising sampler, its demux and the divider stand-in sources, at each
divider delay, and four output words of each were checked against the
pattern with no error. That run was scripted outside the checked-in
benches.

=============================  ==========  ==========  ==========
Figure (ps)                    tt          ss          ff
=============================  ==========  ==========  ==========
First rank, setup / hold       87 / 85     77 / 92     93 / 80
Second rank, setup / hold      250 / 232   225 / 246   266 / 223
Output rank, setup / hold      250 / 227   224 / 236   266 / 220
=============================  ==========  ==========  ==========

5. Power
--------

The demux draws 9.2 uW at tt with PRBS7 data (9.0 uW at ss, 10.4 uW at ff),
against a budget of 100 uW. The clock power is drawn by the divider.

6. Framing from reset
---------------------

The sampler timing bench checks the framing of section 3 against the model's
framing (the model datasheet, section 9) in a deck of the lane top's
preamble_gate, reference divider, delay line at code 0, both samplers,
their dividers and both demuxes (``lonar.capture.framing_run``). The
gate's CLK and CLKB inputs are driven through 50 Ohm with 15 ps edges, as
strobe_amp drives them, and are held static low (CLK low) for 0.5 ns.
GATE_EN rises 200 ps before the first rising CLK edge, so RST_DIV falls in
the static strobe and every divider starts from reset. The samplers and
demuxes start with every latch at 0, the stale state after an earlier read
(see the note on the framing deck's stale state). The sampler input is
driven through 200 Ohm at 0.474 VDD +- 100 mV with 15 ps edges, and VREF
is held at 0.474 VDD.

A clock run of three strobe periods with the data low gives the CK and CKB
rises, and the data run places each data edge midway between two
successive sampling instants (rising sampler, then falling sampler), so
that bit k of the pattern is taken at instant k. The pattern is PRBS7 from
seed 0x24, and its first bit is taken at the first CK rise after the
opening. The bench fails if a sampling instant of the data run lies within
30 ps of a data edge, or if a demux output is high before the opening.

The gearbox's words are read from the transistor outputs at mid-rail at
each RCK rise from the first after RST_DIV falls, with bit 2i of a capture
taken from QR.Qi and bit 2i+1 from QF.Qi, the earlier capture of a pair in
the low byte. The model's words come from ``lonar.model.sampler_capture``
and ``ordered_bits`` applied to the pattern's bits at the deck's own CK and
CKB rises, with the CK4 edge index measured on the rising sampler's divider
and the model's 55 ps demux delay. The bench prints the words as
``framing_word_N`` and ``framing_model_word_N`` (N from 0 to 2, in
decimal), the count of bits that differ over the three words as
``framing_mismatches``, the CK4 edge index as ``framing_ck4_edge`` and the
least distance from a sampling instant to a data edge as
``framing_data_margin_ps``.

The following table gives the figures of ``python3 -m lonar.sampler
--corner <corner> --folder build/capture/sampler/<corner>`` with
``LONAR_WORKERS=3``, run on 2026-12-21 at each corner, when the framing
deck was part of the sampler bench. The sampler timing bench gave the same
words and a margin of 48.5 ps at tt in the CI runs on 7a4ffac and 44daacd
(the latter in ``runs/signoff_ci.log``), where framing_mismatches is a row (at most 0
bits) at every corner.

==========================  ===============  ===============  ===============
Figure                      tt               ss               ff
==========================  ===============  ===============  ===============
framing_word_0              49152 (0xC000)   49152 (0xC000)   49152 (0xC000)
framing_word_1              57046 (0xDED6)   57046 (0xDED6)   57046 (0xDED6)
framing_word_2              47704 (0xBA58)   47704 (0xBA58)   47704 (0xBA58)
framing_model_word_0 to 2   the same         the same         the same
framing_mismatches          0                0                0
framing_ck4_edge            0                0                0
framing_data_margin_ps      49.1             47.7             49.1
==========================  ===============  ===============  ===============

Word 0 holds only the first bit of each sampler, in Q3 of the second
capture (bits 14 and 15), because the first capture comes before any
output change and the first nibble holds three stale bits. Words 1 and 2
hold bits 2 to 17 and 18 to 33 of the pattern, earliest in bit 0.

The framing deck took 2.7 CPU minutes at tt, both runs
(``python3 -m lonar.capture framing --corner tt``). The sampler bench took
5.2, 4.9 and 7.8 CPU minutes at tt, ss and ff in the runs above, against
3.2, 2.9 and 3.4 without the framing deck in the CI record
(``runs/signoff_ci.log``). The machine was shared with other runs, so the
figures compare only roughly.
