.. ===========================================================================
.. tx_driver_corner_spread.rst    Untrimmed driver impedance over corners
.. ===========================================================================

Driver impedance at the slow and fast corners
=============================================

The driver was sized for 40 Ohm at tt, with a 30 Ohm series resistor and
final transistors of about 10 Ohm, so that the resistor carries most of the
impedance. ``benches/tx_driver.sp`` gave 39.8 to 40.0 Ohm at tt, but 47.9 to
49.5 Ohm at ss and 32.6 to 33.0 Ohm at ff, with the termination at 0.33 V.
The resistor spread (rscale 1.15 and 0.85) and the transistor spread move
the same way, so no split between them can cancel. At ss the pad levels
were 0.33 V +150 mV and -150 mV, short of the 166 mV of the budget.

The memory's own driver is impedance-calibrated, so the cell now takes a
parameter ``trim`` that scales the series resistor and is 1 by default.
Trims of 0.746 at ss and 1.284 at ff return 39.2 to 40.8 Ohm, and pad levels
of 0.496 V and 0.163 V at ss.
