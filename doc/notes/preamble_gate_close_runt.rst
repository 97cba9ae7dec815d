.. ===========================================================================
.. preamble_gate_close_runt.rst    Runt on GCK when GATE_EN falls late
.. ===========================================================================

Runt pulse when GATE_EN falls near a rising CLK edge
====================================================

The first preamble_gate was a plain clock-gating cell. GATE_EN went
straight into a latch open while CLK is low, and the latch output gated CLK
in a NAND. ``benches/preamble_gate.sp`` at tt was run with the GATE_EN
source falling at a series of times ``t_close``. At 2.594 ns the falling
enable reached the latch as it closed on a rising CLK edge, and GCK gave a
runt that crossed 20% of the supply but not 80%. At 2.596 ns the last pulse
was about 1 ps short, while at 2.592 ns and 2.598 ns it was within 0.3 ps
of full width. GATE_EN is asynchronous, so it arrived as the latch closed and left its
output in mid-swing while CLK was high.

A close synchroniser now stands ahead of the latch. A dynamic node samples
GATE_EN while CLK is high and is ORed with GATE_EN, so a drop reaches the
latch only at the start of the next low phase, and the latch input is
steady whenever the latch closes. The node bleeds to GATE_EN through
200 kOhm, so it settles at power-up and lets the gate shut when the strobe
has stopped. Opening is unchanged because the OR passes a rising GATE_EN at
once.

The same sweep, from 2.482 ns to 2.534 ns and from 2.586 ns to 2.600 ns in
steps of 0.5 to 5 ps, gives no runt. Near the falling CLK edge, where the
dynamic node closes, a window below 1 ps wide (2.484 ns to 2.4845 ns)
shortens the last pulse by up to 1.8 ps or leaves a 48 mV bump on GCK.
