.. ===========================================================================
.. delay_fine_hold_device.rst    Fine step growth from the load hold device
.. ===========================================================================

Fine step after the load hold device
====================================

Each fine load unit got a 1-fin NMOS that holds its gate load at VSS while
the unit is off (see the note on the line's operating point). Its drain
adds junction capacitance to the load node of every unit that is on, so
every fine step grew. The stepped sweep of the delay bench at tt then gave
fine steps of 2.0 to 2.4 ps against a coarse step of about 16.6 ps, and the
step from the last fine code of a tap to the next tap fell to -0.23 ps
(code 7 to 8), so the line was no longer monotonic.

The fine stage's first inverter, which drives the units on its middle node,
was widened to take the added load. At 6 fins a sweep of codes 0 to 39 at
ss gave a largest step of 3.09 ps, the last fine step of a tap, against the
3 ps limit at ss. At 7 fins the same sweep gave 2.38 to 2.91 ps for the fine
steps, 2.1 ps for the steps between taps of one group and 2.99 ps at the
group change (code 32). At ff the 6-fin version gave steps of 1.19 to
2.83 ps over the same codes.

Both sweeps ran on the line with its real load (two samplers and two
dividers) through ``lonar.delay.run_sweep`` cut to 40 codes. The fine steps
still grow from the first to the last of a tap (2.4 to 2.9 ps at ss)
because each added unit slows the fine stage a little more than the one
before, and this spread, not the average step, sets the margin at ss.
