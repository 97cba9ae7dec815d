.. ===========================================================================
.. logic_first_opening.rst    First opening after idle two clocks late
.. ===========================================================================

First opening after idle two clocks late
========================================

The logic datasheet gives WAKE_CLOCKS as the clocks from en rising to the
first opening. lonar_idle counted the register down to zero, reached its
active state one clock later, and could open the gate only on the clock
after that, so the first opening came at WAKE_CLOCKS + 2. A read whose
rd_gate rose in those two clocks was never opened, and no status recorded
it. The idle cases placed their read two clocks late to suit the RTL.

The wake-up now ends on the clock that its last count takes, and the gate
may open on that same clock. The idle cases raise rd_gate in the clock
before the WAKE_CLOCKS-th and check that the gate opens exactly
WAKE_CLOCKS clocks after en rose.
