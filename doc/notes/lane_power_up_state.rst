.. ===========================================================================
.. lane_power_up_state.rst    Power-up state lost by its node names
.. ===========================================================================

Power-up state lost by its node names
=====================================

Every lane run was meant to start from the last point of the 3 ns power-up
transient, given as ``.ic`` lines. The reader of the power-up raw file kept
the names as ngspice writes them (``v(xrx.vref)``), so the deck received
``.ic v(v(xrx.vref))=0.33145`` and the like. ngspice ignored all 4951 of
them without a message, and each run started with every node at 0 V except
the enable nets and the delay line, whose known state is written
separately.

The lane still carried PRBS without error, but VREF only reached 2 mV of its
final 0.331 V about 2 ns into the run at tt. The first crossings at the
sampler input came up to 21.7 ps late, so the transistor eye measured 75.9 ps
wide where the crossings after the first two nanoseconds span 86 ps. This
was most of the model's eye-width error (17% at tt in the CI run). The
third attempt at a plain operating point in the lane operating-point note
used the same state, so its nodesets were ignored as well.

Fix: the reader strips ``v( )`` from each node name and fails when the file
holds no node voltage (``tests/test_lane_state.py``).
