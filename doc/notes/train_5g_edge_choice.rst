.. ===========================================================================
.. train_5g_edge_choice.rst    5 Gb/s centring with a run at each end
.. ===========================================================================

5 Gb/s centring with a run at each end of the sweep
===================================================

``make train CORNER=ff RATE=5 SKEW=30`` ended training with status
no_window (runs/train_ff_5g_skew30.log, first run). At ff the line spans
205 ps and the 5 Gb/s pass window about 180 ps, so every pin passed from
code 0 to a failing run of four to eight codes and again from there to
code 127. Neither run is a whole window. lonar_deskew took the lower edge
of the upper run whenever one existed, and for pins 4 to 7 that edge lay
at codes 87 to 102, so the lower edge plus the half window passed code
127. The rule never fell back to the upper edge of the run from code 0,
which placed a centre inside the range for every pin.

The centre rule now passes over an edge whose centre falls outside 0 to
127 and takes the other one, the lower edge still first. The same run
then ended ok with HALF_WINDOW_5G at its reset of 48 codes, but every
pin sampled 15 to 17 ps from its eye's middle, early on the pins centred
from an upper edge and late on those centred from a lower edge. A count
of codes set from the line's mean step at tt (2.0 ps) is too short at ff
(1.6 ps), as the note on the 5 Gb/s half window foresaw. The training
case therefore writes the register as the controller must, with half of
the model's 5 Gb/s eye over the line's mean step at the corner (59 codes
at ff), and every pin then trains within 2.7 ps of its eye's middle.
