.. ===========================================================================
.. flow_rst_div_capture_release.rst    RST_DIV recovery at the capture flops
.. ===========================================================================

RST_DIV recovery at the gearbox capture flops
=============================================

With the back-to-back restart and the sweep's early end in the RTL, the
stock flow missed setup at the slow corner by 13.4 ps
(``runs/flow_attempt_6.log``), where the run on 44daacd had met it by
8.3 ps. The failing path was RST_DIV's recovery at a gearbox capture flop
(``pin[5].gearbox.capture[5]``). RST_DIV arrives 66 ps before the first rck
rise (its quiet time), and the resizer's tree to the 457 cleared flops took
230 ps, against 124 ps for the rck tree to the same flop. The two RTL changes
touch neither the gearbox nor RST_DIV, so the miss comes from a different
placement of that tree.

The capture flops take stream bits 0 to 7 at the first rise, which are
preamble samples at every corner and rate, because the earliest first data
bit that training finds is stream bit 15. A capture flop still held at that
rise keeps zeros there and takes bits 8 to 15 at the second rise, so every
data bit is captured alike. A first bit found below 8 would show as PRBS
errors in training rather than pass it. The SDC therefore times the capture
flops' release to the second rise, as the history and word flops' already
was, with that reason beside the exception.

``make flow`` on 754242e then met every flow row: setup slack 5.43 ps at
slow and 11.72 ps at fast, hold slack 39.10 ps and 10.81 ps, no route
violation (``runs/flow.log``).
