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
