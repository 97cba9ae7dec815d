.. ===========================================================================
.. logic_half_window_5g.rst    5 Gb/s centring on a guessed half window
.. ===========================================================================

5 Gb/s centring on a guessed half window
========================================

At 5 Gb/s the pass window of a pin is about 190 ps wide, so the training
sweep, 255 ps at tt over codes 0 to 127, found no window with a failing
code on both sides on any pin. lonar_deskew then takes the one edge it
found and adds HALF_WINDOW_5G. Its first reset of 42 codes came from an
assumed window of 0.85 UI over the line's mean step at tt, and the logic
bench's deskew_5g case trained every pin 8.2 to 10.2 ps early against its
model eye centre, over the 5 ps that the case allows.

Cause: the model's 5 Gb/s eye at tt is 0.955 UI wide (the mean of the
eight pins, 191 ps), not 0.85 UI, so half the window is 47.6 codes at the
line's mean step of 2.006 ps, not 42.

Fix: the reset is 48 codes, from those two figures. The case then trained
every pin 2.4 to 4.1 ps late of its eye centre. A count of codes cannot
follow the line's step over the corners (about 2.6 ps at ss and 1.6 ps at
ff), so the controller writes the register for its corner from the delay
line's datasheet, and the 5 Gb/s training at ff is recorded by make train.
