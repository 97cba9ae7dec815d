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

The figures in sections 3 to 5 are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

The StrongARM fires on the CK rising edge. Q and QB change after the next
CK falling edge, by the output latch delay, and then hold for one CK
period. The resolve time runs from the 50% point of CK to the moment both
set-reset latch outputs are within 20% of their rails, for a 20 mV input of
either sign following a decision of the other sign.

The following table gives the resolve time and the output delay.

==========================================  ========  ========  ========
Figure                                      tt        ss        ff
==========================================  ========  ========  ========
Resolve time, 20 mV, worst sign (ps)        34.2      46.4      25.7
Q change after the CK falling edge (ps)     25 to 28  32 to 38  20 to 22
==========================================  ========  ========  ========

The resolve time comes from ``benches/sampler_resolve.sp``, which drives IN
through 500 Ohm and loads Q with a demux. The Q change was measured in a
PRBS7 run with full-swing data. The limit on the resolve time is 60 ps at
the slow corner.

4. Offset
---------

``benches/sampler_offset.sp`` draws a threshold shift for every transistor
with sigma 7.07 mV / sqrt(nfin x nf) for seeds 1 to 20, and for each seed
searches the input over +-200 mV in 11 halvings. IN is driven through
500 Ohm and VREF through 1 kOhm with 1 pF to ground.

The following table gives the result at tt.

==============================  =======
Figure                          tt
==============================  =======
Worst offset of 20 seeds (mV)   13.0
Mean offset (mV)                6.9
Standard deviation (mV)         2.8
==============================  =======

Most of the mean is kickback. When CK rises, the input pair drains fall and
pull IN down through the gate-drain capacitance, while VREF sits on its
decoupling capacitor. With nominal devices at tt the offset is 0.0 mV with
a 1 Ohm source, 3.2 mV with 250 Ohm, 6.9 mV with 500 Ohm and 14.0 mV with
1 kOhm, about 14 uV per Ohm of source resistance on IN. The lane must
therefore keep the fe_gain output resistance low. Memory from the previous
decision is below 1 mV (6.20 mV after a 0 and 6.10 mV after a 1 at tt,
4.54 mV and 3.86 mV at ss).

With the IN device cut to one fin against its 16-fin partner, the same
deck at tt reports 199.9 mV for every seed, the limit of its search range.

5. Power
--------

The sampler draws 24 uW from VDD at tt with a 20 mV input that alternates
every cycle. With full-swing PRBS7 data it draws 19 uW at tt, 17 uW at ss
and 22 uW at ff, against a budget of 250 uW. The clock power is drawn by the delay line. CK drives 32 fins of
gate (the tail takes 24) and CKB drives 4 fins. The falling sampler takes
the clocks swapped, so each delay line output carries 36 fins.

6. Benches
----------

Each deck includes ``corner.inc`` and ``cells.inc`` from its run folder and
prints its figures as ``name = number``. A failed measure or a wrong bit
ends the run with an error instead of a figure.

The following table lists the decks.

===========================  ================================================
Deck                         Figures
===========================  ================================================
``sampler_resolve.sp``       ``resolve_ps``, ``resolve_plus_ps``,
                             ``resolve_minus_ps``
``sampler_offset.sp``        ``offset_mv``, ``offset_mean_mv``,
                             ``offset_sigma_mv``
``sampler_demux.sp``         setup and hold slack at the first demux latch,
                             see the demux datasheet
===========================  ================================================
