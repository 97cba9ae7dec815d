.. ===========================================================================
.. fe_zq_range.rst    ZQ code range against step size
.. ===========================================================================

ZQ code range against step size
===============================

Rin of fe_term follows about 1/gm of the enabled legs, and the leg count
that gives 40 Ohm spreads 2.1 times between ff and ss. The table
gives the number of enabled units (one unit is one NMOS and one PMOS fin with
its header, footer and RF slice) at which the small-signal Rin is 40 Ohm, from
a sweep of all 32 codes with the final sizes.

==========  =====  =====  =====  =======  ======
Condition   tt     ss     ff     ss_cold  ff_hot
==========  =====  =====  =====  =======  ======
Units       202.5  293.1  141.0  241.1    187.0
==========  =====  =====  =====  =======  ======

The units at 40 Ohm therefore span 152 units. With three codes kept free at
each end, 25 LSB must cover that span, so the LSB must be at least 6.1 units.
A step of at most 2% at ff needs an LSB of at most 2.8 units, which covers
only 70 units. Five binary bits cannot meet both. About 61 codes (six bits)
would be needed.

Binary weights give the smallest largest step for a given span, so the legs
stay binary. The range was kept and the step was given up. The choice is an
LSB of 7 units and 110 base units (n0), so the range is 110 to 327 units and
40 Ohm falls at code 4.4 at ff and 26.2 at ss. The step at 40 Ohm is then
between 2.2% (ss) and 4.9% (ff). The quantisation error after the half-step
tap offset is up to half of that, 1.1% to 2.5%.
