.. ===========================================================================
.. preamble_gate.rst    Strobe preamble gate datasheet
.. ===========================================================================

preamble_gate
=============

1. Design
---------

The preamble gate passes the received strobe to GCK once the logic raises
GATE_EN, and holds every divider in reset while it is shut. An enable latch,
open while CLK is low, feeds a NAND with CLK for GCK and a NOR with CLKB for
GCKB, each followed by a 6-fin inverter. The latch can change only while CLK
is low, so GCK starts and stops on whole pulses. A weak cross-coupled pair
between the NAND and NOR outputs keeps GCK and GCKB crossing together, and
the NAND pull-up is sized against its series pull-down so that GCK keeps the
duty cycle of CLK. RST_DIV is the inverse of the latched enable, driven by a
4-fin inverter.

GATE_EN is asynchronous. A close synchroniser ahead of the latch holds a
dropped enable until the next low phase. A dynamic node samples GATE_EN
while CLK is high and is ORed with GATE_EN, so a rising GATE_EN reaches the
latch at once while a falling one reaches it only at the start of a low
phase. The latch input is therefore steady whenever the latch closes. The
dynamic node bleeds to GATE_EN through 200 kOhm with 2 fF, a time constant
of about 0.4 ns. That keeps its level through a 100 ps low phase, sets it at
power-up, and lets the gate shut when the strobe has already stopped.

2. Ports
--------

The ports follow the cell rules.

=======  =========  ======================================================
Port     Direction  Function
=======  =========  ======================================================
CLK      in         strobe clock from strobe_amp OUT
CLKB     in         complement from strobe_amp OUTB
GATE_EN  in         asynchronous enable from the logic, raised in the preamble
GCK      out        gated clock, low while shut, to the delay lines and RCK divider
GCKB     out        complement of GCK, high while shut
RST_DIV  out        divider reset, high while shut
VDD      supply     0.665 to 0.735 V
VSS      supply     ground
=======  =========  ======================================================

3. Operation
------------

While the gate is shut, GCK is low, GCKB is high and RST_DIV is high. The
logic raises GATE_EN during the preamble, while DQS_t is held low. The
enable passes the open latch, RST_DIV falls, and the first rising CLK edge
after that gives a full first GCK pulse. GATE_EN must be high at least
100 ps before the first rising CLK edge, which covers the RST_DIV release
delay at ss and the divider's own set-up after reset. With a lead of 103 ps
at ss, RST_DIV fell 22 ps before the first CLK edge and the reference
divider gave its first RCK edge 34 ps after the first GCK edge. With a lead
of 58 ps, GCK still opened on a whole pulse, but RST_DIV fell 23 ps after
the first CLK edge and the reference divider started one CK period late.
A rising GATE_EN is not synchronised, because no clock edge arrives during
the preamble, so it must never be raised while the strobe toggles.

When GATE_EN falls while the strobe runs, the gate shuts at the start of
the first low phase that follows a high phase in which GATE_EN was low.
This is one or two CLK periods after the fall. The last GCK pulse is whole,
and RST_DIV rises while GCK is low. When the strobe has already stopped low,
RST_DIV rises 0.46 ns after GATE_EN falls (tt), once the dynamic node has
bled down.

The logic that drives GATE_EN must keep two rules, because closing the gate
resets every divider:

- A read is not finished at its last data bit. The gate must stay open, and
  the strobe must keep toggling (a postamble or a dummy read), until the last
  bit has left the delay line (at most 0.45 ns at ss), filled its demux word
  (0.8 ns), been captured by the gearbox on RCK (0.8 ns) and written to the
  FIFO on the word clock (1.6 ns). That is at least 18 strobe periods after
  the last bit, and 24 are required to leave margin. A lone 16-bit read has
  only eight strobe periods of its own.
- RST_DIV must also reset the RTL word-clock divider and the gearbox phase,
  so that after every opening the word boundary is the trained one.

The logic is not built yet, so neither rule is tested. Both are listed in
``signoff/pending``.

4. Results
----------

The figures in this section are schematic results of the decks named,
run at each corner while the block was designed. Those runs are not
kept in runs/, and the rows that will hold them are pending.

``benches/preamble_gate.sp`` drives the strobe_amp with +-130 mV legs about
V_T and a 1.0 ns preamble, and loads the gate as the receiver's testbench
does. GATE_EN comes from a 1-fin inverter with 20 ps edges. It rises at
``t_open`` = 0.5 ns and falls at ``t_close``. The table gives the opening
figures and those of a close at 2.55 ns, inside a low phase. A pulse that
crosses 20% of the supply without reaching 80% counts as a runt. GCK delay
and duty-cycle error come from ``benches/strobe_amp.sp``.

===========================================  ======  ======  ======
Figure                                       tt      ss      ff
===========================================  ======  ======  ======
GCK while shut, maximum (mV)                 0.0     0.1     0.0
GATE_EN rising to RST_DIV falling (ps)       58.2    81.5    42.5
First CLK rising to first GCK rising (ps)    11.4    15.0    9.1
First GCK pulse width (ps)                   100.1   100.5   99.9
First GCK rising to first RCK rising (ps)    24.6    33.1    18.8
Last GCK pulse width (ps)                    100.2   100.6   100.0
GATE_EN falling to RST_DIV rising (ps)       208     231     194
GCK after the last pulse, maximum (mV)       1.1     2.6     1.5
Runt pulses                                  0       0       0
CLK to GCK, rising (ps)                      11.4    15.0    9.1
CLK to GCK, falling (ps)                     11.4    15.2    8.9
GCK duty-cycle error (ps)                    0.12    0.52    -0.10
Power while toggling (uW)                    19.8    17.8    23.2
===========================================  ======  ======  ======

The close was also run at 2.48 ns, inside a high phase, and at 2.595 ns,
within a few picoseconds of a rising CLK edge, at every corner. At the
crossings the GCK duty-cycle error was 0.18 ps (ss at -40 C) and -0.13 ps
(ff at 0.665 V and 105 C). No run gave
a runt, and every pulse was within 0.7 ps of 100 ps. At tt the close was swept across both CLK edges in
steps of 0.5 to 5 ps. Only a window below 1 ps wide at the falling edge,
where the dynamic node closes, shortened the last pulse (by up to 1.8 ps) or
left a bump of up to 48 mV on GCK.

5. Loads
--------

The testbench loads GCK with one divider and a 4-fin inverter for the delay
line input, and RST_DIV with one divider and 10 fF for the other dividers
and the wire. The lane with eight pins puts eight delay line inputs on GCK,
which will add a few picoseconds of GCK delay and must be checked in the
lane run.
