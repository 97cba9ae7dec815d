.. ===========================================================================
.. channel.rst    Coupled RLGC channel model and its ladder
.. ===========================================================================

Channel model
=============

1. Design
---------

Each DQ and strobe trace is one single-ended package-and-board line with a
200 fF pad at each end. ``lonar/channel.py`` holds the line table, computes
S21 from the RLGC line equations and writes ``benches/channel.sp``. The
series impedance per metre is R_dc + Rs (1 + j) sqrt(f) + j 2 pi f L. The
shunt admittance is j 2 pi f C(f), where C(f) follows a Djordjevic-Sarkar
model between 1 MHz and 1 THz that meets C and the loss tangent at f_ref, so
the equations stay causal. The skin coefficient is solved for 4.00 dB of
loss at 5 GHz with both pads, between 40 Ohm ports.

The line table is given below.

==================  ===========  ==================
Parameter           Value        Unit
==================  ===========  ==================
length              24.0         mm
L                   267          nH/m
C at f_ref          167          pF/m
R dc                50           Ohm/m
skin Rs             0.01847      Ohm/m/sqrt(Hz)
tan delta at f_ref  0.020
f_ref               5            GHz
k_l                 0.08         mutual over self L
k_c                 0.06         mutual over self C
pad                 200          fF, times cscale
==================  ===========  ==================

This gives Z0 = 39.99 Ohm and a delay of 160.3 ps. The DQ trace runs between
two neighbours that the bench drives with their own PRBS, and the strobe
legs run as a coupled pair of the same traces.

2. Subcircuits
--------------

``benches/channel.sp`` is included by path and needs ``cscale`` defined.

==========  =====================================================
Subcircuit  Ports
==========  =====================================================
pad         PAD VSS
line_dq     A_NEAR DQ_NEAR B_NEAR A_FAR DQ_FAR B_FAR VSS
line_dqs    T_NEAR C_NEAR T_FAR C_FAR VSS
==========  =====================================================

3. Ladder
---------

Each trace is a chain of 42 L-C segments of 3.82 ps, grouped in cells of
three. The last segment of a cell carries the DC resistor and four parallel
R-L skin sections, and one inner node carries two series R-C dielectric
branches. The branches are fitted from 50 MHz to 25 GHz. Consecutive
segment inductors are coupled with k = 0.1, which cancels the fourth-order
dispersion of the lumped chain and keeps sharp edges on time. Adjacent
traces share a mutual K and a capacitor at every segment. ``line_dq`` has
1094 elements and ``line_dqs`` has 701. A 20 ns run of ``line_dq`` at a 1 ps
step takes about 7 s on this machine. The deck sets ``.options indverbosity=1`` because ngspice would
otherwise list each inductor chain as an incomplete coupled system.

Below 50 MHz the ladder keeps the DC resistance, while the equations add
the skin term on top of it, so the two differ by 0.13 dB at 10 MHz.

4. Verification
---------------

``tests/test_channel.py`` runs the victim of ``line_dq`` between 40 Ohm
ports, with both pads and the neighbours terminated in 40 Ohm, at tt. The
pulse is 100 ps wide at half height with 15 ps edges, simulated at a
0.25 ps step and compared over the first 2 ns. The results are given below.

=================================  ===========  ==========
Figure                             Limit        Result
=================================  ===========  ==========
equation loss at 5 GHz (dB)        4 +- 0.01    4.000
ngspice loss at 5 GHz (dB)         4 +- 0.25    4.003
pulse peak, ngspice over FFT       1 +- 0.05    0.996
pulse peak time difference (ps)    +- 3         -2.2
RMS difference, of the peak        1%           0.23%
=================================  ===========  ==========

At the lane's 1 ps step the same pulse peaks at 0.995 of the FFT value and
2.5 ps early. A garbled, missing or unknown parameter raises
``ChannelError`` with the parameter's name. ``doc/plots/channel_loss.png`` shows S21 from the
equations and from ngspice.

5. Eye at the far pad
---------------------

Three untrimmed ``tx_driver`` cells drove ``line_dq`` with PRBS7 (seeds
0x7F on the victim, 0x35 and 0x4A on the neighbours, 15 ps source edges),
and each far pad ended in 40 Ohm to 0.33 V in place of the receiver. The
inner eye over 117 bits is given below. The neighbours switch with the
victim, so their crosstalk lands on the edges and costs about 1 ps of width
rather than height. With the victim held low, the far-end crosstalk at tt
was 56 mV peak to peak.

======  ===============  ================
Corner  Inner eye (mV)   Open width (ps)
======  ===============  ================
tt      229              92
ss      195              91
ff      264              92
======  ===============  ================

6. Regeneration
---------------

``python3 -m lonar.channel`` writes the deck, and ``--plot`` also redraws the
plot, which needs matplotlib. ``--check`` writes nothing, prints the loss
and element count, and fails if the committed deck differs from the
generator by more than 1e-4 in any value.
