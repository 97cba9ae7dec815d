.. ===========================================================================
.. strobe_amp_stage_count.rst    Three-stage receiver too slow
.. ===========================================================================

Strobe receiver delay with three stages
=======================================

The first strobe_amp had three inverter stages per side, 2-fin input
inverters, a cross-coupled pair after each of the first two stages and
4-fin output inverters. ``benches/strobe_amp.sp`` at tt gave 28 ps from the
input crossing to OUT, about half of the 40 to 60 ps that the whole strobe
path may add over the data path. Upsizing the three stages brought it only
to 18.5 ps.

A single input stage already has a gain of about 10 to 17 at the trip point,
so a differential input of 260 mV needs no second gain stage to reach the
rails. The cell now has two stages, 8-fin input inverters with a 3-fin
cross-coupled pair, and 6-fin output inverters. The same bench gives
15.1 ps at tt with a full-rail output at ss.
