.. ===========================================================================
.. logic_sweep_mode_write.rst    Mode write that wrapped the training sweep
.. ===========================================================================

Mode write that wrapped the training sweep
==========================================

lonar_train read the rate and the sweep limit from the registers while it
ran, and ended the sweep only when the code equalled the limit. Writing
the rate or a lower limit while the sweep was past the new limit ran the
code on through 127 to 0, and a pass run still open at 127 continued across
the wrap into a window that held failing codes.

The rate and the limit are now taken when training starts and held until
it ends, and the sweep ends at or above the limit. The logic bench's
mode_change case sets SWEEP_LIMIT_5G to 30 before training at 10 Gb/s,
writes MODE[0] and a SWEEP_LIMIT_10G of 30 when the sweep reaches code 60,
and checks that results are taken at codes 0 to 127, once each and in
order.

Since the sweep ends at the first code at which every pin has a whole
window (design review R5-5), that end came at code 121 at tt, before a
live limit could wrap the code, and the fault put back into a copy of the
tree passed the case. mode_change now also writes a SWEEP_LIMIT_10G of 100
before training, below that end, and checks that results are taken at
codes 0 to 100 and that training ends with the status that the pass maps
give there (no_window at tt). With the fault put back the sweep ran on to
code 121 and the case failed (``runs/logic_sweep_end.log``).
