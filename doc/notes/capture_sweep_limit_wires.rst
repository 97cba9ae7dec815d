.. ===========================================================================
.. capture_sweep_limit_wires.rst    RCK capture at the sweep limit, doubled wires
.. ===========================================================================

Capture distance at code 127, ss, 0.30 fF
=========================================

``make wires`` (``runs/wires_table.rst``) ran the delay bench
at ss with every wire load at 0.30 fF. The rising RCK edge then lay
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

Fix: none yet. Two repairs fit the logic: ending the 10 Gb/s sweep at the
first failing code after a whole window, or a sweep limit that the
controller writes for its corner, as it does HALF_WINDOW_5G. The row
stands in the pending list as wires_capture_ss.
