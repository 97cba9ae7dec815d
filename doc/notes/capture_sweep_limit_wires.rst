.. ===========================================================================
.. capture_sweep_limit_wires.rst    RCK capture at the sweep limit, doubled wires
.. ===========================================================================

Capture distance at code 127, ss, 0.30 fF
=========================================

``make wires`` on e860f18 (``runs/wires_table.rst`` as that run left it)
ran the delay bench at ss with every wire load at 0.30 fF. The rising RCK edge then lay
42.5 ps from a QF transition at code 127, against the 60 ps that the
capture rule asks up to the sweep limit. At 0.15 fF the same distance is
104.3 ps. At codes 0, 63 and 97 the rising edge stays 113 ps or more from
every QR and QF transition at both wire loads, and the trained lane at ss
with 0.30 fF captured at 257.5 ps with code 35.

Cause: the line's range at ss grows from 252 to 292 ps with doubled wires,
so the QF transitions at code 127 move 62 ps later against RCK, which is
taken from the reference divider ahead of the line. The sweep limit at
10 Gb/s is code 127 because the range at ff is only 156 ps at 0.15 fF
(design review, section 8, WR-2), so one fixed code cannot end the sweep
at about two UI above code 0 at both ff and ss with doubled wires.

Effect: the QF word at code 127 is still taken 42.5 ps after its last
transition, so the bench's capture holds there, with less margin than the
rule asks. Were it lost, the word would read as PRBS errors, so a code near
127 would fail in training rather than pass falsely, and lonar_deskew,
which takes the middle of the widest whole window, could only see a
window that reaches it shortened.

Fix: the sweep ends at the first code at which every pin has a whole
window, or at the sweep limit, whichever comes first (``rtl/lonar_train.sv``).
lonar_train reads lonar_deskew's registered whole flags for the eight pins
two clocks after each result, so the stop is an AND of flops beside the
limit compare. A pin's first whole window closes within UI + W plus one
step of code 0, W being its pass window, so at 10 Gb/s the sweep never
passes the reach code, the first code two UI above code 0 (the delay
line's datasheet, section 4). The delay bench now places its four capture
decks at codes 0 to the reach code of its own sweep, which is 102 at ss
with 0.15 fF and 88 with 0.30 fF, and 127 at ff and at tt with 0.15 fF.

``make wires WIRES_ONLY=delay:ss`` reran the delay bench at ss at both
loads and took every other figure from the earlier table
(``runs/wires.log``, ``runs/wires_table.rst``). Up to the reach code the
rising RCK edge lies 155.1 ps from the nearest QR or QF transition at
0.15 fF and 134.6 ps at 0.30 fF, both at the reach code, so the capture
row is met at ss. The rows at tt and ff still come from the earlier runs,
whose decks reached code 127.

On the model at ss the 10 Gb/s sweep ended at code 85, with the reach code
of the model's delay table at 102, and the read after training was
error-free (logic case sweep_end, ``runs/logic_sweep_end.log``). With
``make train`` at 10 Gb/s the sweep ended at codes 121, 86 and 111 at tt,
ss and ff (``runs/train_tt_10g.log``, ``runs/train_ss_10g.log``,
``runs/train_ff_10g.log``). The RTL before the change trained the same
codes on the same models at ss and ff. At tt pin 4 moved from code 97 and
slip 16 to code 33 and slip 17 (``runs/train_10g_sweep_to_limit.log``).
Its windows run from code 5 to 61 and from 69 to 126, and the sweep now
ends at code 121, before the wider one closes, so the pin takes the window
one UI lower, one code narrower. The lane at tt, which runs the pin with
the largest trained code, then takes pin 2 at code 92 in place of pin 4
at code 97.
