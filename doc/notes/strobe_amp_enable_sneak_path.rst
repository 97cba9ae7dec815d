.. ===========================================================================
.. strobe_amp_enable_sneak_path.rst    Current with EN low through a shared footer
.. ===========================================================================

strobe_amp current with EN low
==============================

The first strobe_amp with EN had one 24-fin header and one 24-fin footer
shared by both input inverters. With EN low the delay bench's idle deck
(the strobe chain with EN low, operating point only) held OUT low and OUTB
high as intended, but the cell drew 90 uA at tt and 35 uA at ss.

Cause: with EN low, a1 is pulled high and b1 low. The floating legs left
both input NMOS (and both input PMOS) partly on, so current ran from a1
through one input device, the shared footer node and the other input device
into b1. The shared node that made the header's mismatch common to both
sides was also a path between the two sides.

Fix: each input inverter has its own 12-fin header and footer, so no path
joins a1 and b1 while EN is low.
