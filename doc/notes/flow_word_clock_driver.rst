.. ===========================================================================
.. flow_word_clock_driver.rst    Tree builder crash on the word clock
.. ===========================================================================

Tree builder crash on the word clock
====================================

The first flow run with the word clock declared stopped at the start of
clock tree synthesis with a segmentation fault (flow attempt 2,
``runs/flow_attempt_2.log``). The word clock was declared as a generated
clock on the output of word_clock_driver, then an inverter (INVx4) after
the word-clock flop. The stock CTS step runs repair_clock_inverters before
the tree builder, and that command clones every inverter of a clock
network next to its register loads and removes the original. The pin that
carried the generated clock was gone, and the tree builder failed on it.
Loaded from the same placed database, the tree was built on every one of
the three declarations tried as long as repair_clock_inverters did not run
first, and it was also built after repair_clock_inverters once the driver
was a buffer.

word_clock_driver is now a buffer (BUFx4), and the word-clock flop is reset
to 0 so that the word clock keeps its phase (low while the gate is shut,
first rise at the fall after the first rck rise). The flow's own steps do
not remove it: global placement runs without timing-driven buffer removal,
and the clock net is not a data path for repair_timing.
