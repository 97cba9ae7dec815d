.. ===========================================================================
.. flow_gate_en_rst_div.rst    Routed misses at GATE_EN and RST_DIV
.. ===========================================================================

Routed misses at GATE_EN and RST_DIV
====================================

The first two routed runs of the flow (flow attempts 3 and 4,
``runs/flow_attempt_3.log`` and ``runs/flow_attempt_4.log``) ended with no
route violation and positive hold slack, but with two setup misses that the
flow's repair did not close.

GATE_EN at the slow corner, -72 ps. The SDC gave the path from the clk edge
to the GATE_EN port 400 ps. The clock tree of about 3,000 clk flops takes
262 ps to the leaf of the gate_en flop at ss, and the flop's clock to
output and the port's buffers take 190 ps more, 452 ps against 380 ps
after the 20 ps of uncertainty. No placement removes the tree's insertion,
since GATE_EN leaves the block for the analog slice, which is on no clock
tree. Fix: the bound is 500 ps, and the RD_GATE lead of the logic
datasheet (section 5) grows by the same 100 ps, to one clock period plus
600 ps (2.2 ns), still within the 2.4 ns lead that the logic bench's reads
use.

RST_DIV recovery at the gearbox history flops, -3.9 ps slow and -1.1 ps
fast. RST_DIV falls 66 ps before the first rck rise and then reached 512
asynchronously cleared flops through a tree of five buffers. The timing was
right: a flop released late misses the first rise. It does not matter for
the history and word flops, though. At the first rise capture and history
are still clear, so the history and word flops load zeros whether they are
released or not; only the eight capture flops a pin take data at that rise.
Fix: the SDC times the history and word flops' release to the second rise
(a multicycle of 2 for recovery, removal left at the first rise), with the
reason beside it, and the single-period check stays on the 64 capture
flops, the rck activity level and, half a period later, the word-clock
flop. The design is unchanged.
