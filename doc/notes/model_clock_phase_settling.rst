.. ===========================================================================
.. model_clock_phase_settling.rst    Model clock phases read before settling
.. ===========================================================================

Model clock phases read before the chain settled
================================================

Against the transistor lane at tt, the model placed its sampling instant
12 ps late in the eye and found a duty-cycle error of -13.4 ps between CK
and CKB, where the lane had 0.2 ps. The lane's strobe chain took 124.3 ps
from the pad crossing to CK at code 0, and the model's clock phase deck
gave 138.1 ps.

The deck read its phases from 0.7 to 1.3 ns after the start. A 3.9 ns run
of the same deck showed the pad-to-CK delay falling from 137.6 ps to
124.2 ps between 1.3 and 2.1 ns and then staying within 1.3 ps. Every node
was recorded in that run, and the nodes that moved were fe_term's and
fe_gain's enable nets and the header and footer nodes under them. In the
strobe legs, en0 sat at 0.44 V at 1 ns and reached 0.69 V only after about
3 ns, so the termination was partly off and the pad swing 20% larger than
in the lane. The enable drivers were 2 to 8 fins on several hundred
femtofarads of header and footer gates (doc/notes/fe_enable_drive.rst).
Setting the enable nets with ``.ic`` did not help, because a run started
with ``uic`` gives the big gate charges a kick that the weak drivers took
nanoseconds to recover from.

The deck also drove the pads with an EMF behind 40 Ohm, taken from the
line's response into a matched load. That EMF gave pad swings 20% larger
than the strobe line gives into fe_term, so the deck now drives the pads
from tx_driver through the strobe line, as the lane does, and keeps the
samplers, dividers and reference divider as the clock load.

Fix: the enable drivers were sized up, the deck lets the strobe run for
1.2 ns before it reads three periods, and the phase is read on a chain that
has settled. The lane's sending runs hold the sources for 2.2 ns before the
first bit for the same reason, and because VREF takes about 2 ns to settle
from 0 V.
