.. ===========================================================================
.. logic_pre_placement_timing.rst    Setup misses before placement
.. ===========================================================================

Setup misses of the netlist before placement
============================================

The flow's timing of the synthesised netlist before placement, at the slow
corner with ideal clocks, found three groups of setup misses in the receive
logic. Each was removed in the RTL with no timing exception, so that the
routed flow does not have to recover them.

1. reg_rdata
------------

Cause: reg_rdata was combinational from reg_addr and from lonar_deskew's
window outputs, whose centre rule adds half_window to the window edges,
through the register read multiplexer to the output port. That path had to
fit in the clock period less the 320 ps budgeted outside the logic on each
side. Bit 13 missed by 331 ps and most other bits by 100 to 166 ps.

Fix: lonar_regs registers reg_rdata on clk from the read multiplexer. A read
now returns its data on the clock after reg_addr is sampled. The register
tasks of the SystemVerilog harness and of the logic bench take the data
after that clock edge, and the reset testbench samples reg_rdata before and
after it at every address. train_busy and idle_state, which were decoded
from the state registers of lonar_train and lonar_idle, are now flip-flops
set and cleared with those states, so every output of lonar_top is driven
straight from a flip-flop.

train_busy now rises on the same clock edge as train_done falls. The logic
bench waited for train_busy and then for train_done, and in cocotb the
value change of train_busy can be seen before train_done has been updated
on that edge. The bench then took the train_done of the training before
and judged the new training before it had ended, and the cases
zq_out_of_range, zq_during_reads and gate_postamble failed. The bench now
reads train_done only once that edge has settled.

2. Centre rule into the gate logic
----------------------------------

Cause: the paths from half_window_5g through the adders and compares of
lonar_deskew's centre rule into code_pending (the compare of the target
codes with delay_code over eight pins) went on into gate_en and hold_count
of lonar_idle and into opened of lonar_train, and missed by 67 to 91 ps.

Fix: lonar_deskew registers its outputs (centre, first, last, whole and
found) on clk, so nothing downstream starts from the adders. They change
only after a sweep result or a finish, and training reads them many clocks
later, with one exception. lonar_train judged the windows in FINISH on the
clock after deskew_finish had dropped. With the registered outputs that
clock would still see the windows from before the finish, without the runs
open at the end of the sweep, which give most windows at 5 Gb/s. FINISH now
also waits for a flop that follows deskew_finish, so the windows are read
two clocks after it. code_pending is still compared from the live target
code on every clock and is not registered, because a stale pending flag
could let a read open on a code that is still changing.

3. Slip selection into the FIFO
-------------------------------

Cause: the FIFO storage, clocked by the word clock at the rck fall, took
each pin's word straight from the gearbox history through the 32-way slip
selection (history[slip +: 16]), which left half an rck period, 400 ps at
10 Gb/s, for the selection. The path missed by 97 ps.

Fix: each gearbox registers its selected word on the rck rise, and the FIFO
takes the word registers half an rck period later. The selection then has a
whole rck period. A word register loaded from the history alone would hold,
at each word-clock edge, the history of the rise before, one capture (8
bits) early. Resetting the word-clock flop so that the word clock is high
while the gate is shut moves its rises to the fall after every even rck
rise, which keeps the other words, but an opening with an odd number of rck
rises then has no word-clock edge after its last rise. Its last word is
written instead by the edge that rst_div gives when it resets the flop, in
a race with the reset of the word registers. The word clock therefore stays as it was, and the selection moved
instead. It reads the six captures held before the rise, the latest still in
the capture register, which are the captures that the 48-bit history held
after the rise. The history now keeps only the five earlier captures (40
bits). Every word written holds the same bits as before, word k after an
opening still holds stream bits 16(k - 3) + slip onwards, and an opening of
n rck rises still writes (n + 1) / 2 words rounded down.

The FIFO testbench checks every byte of each opening, at 16 rck phases at
10 Gb/s and 8 at 5 Gb/s, against the framing of the logic datasheet,
section 4, and reports at most four wrong bytes a phase. Its results for
the repair and for the two rejected forms are given in the following table.

================================================  =====  ========
Word register                                     Bytes  Failures
================================================  =====  ========
from the six captures, word clock as before       1088   0
from the history alone, word clock as before      1088   96
from the history alone, word clock high in reset  1088   24
================================================  =====  ========

In the last form, the wrong byte of every phase at both rates is the last
word of the odd opening, written by the edge that rst_div gives.
