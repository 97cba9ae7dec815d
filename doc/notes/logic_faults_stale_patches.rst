.. ===========================================================================
.. logic_faults_stale_patches.rst    Fault patches that no longer applied
.. ===========================================================================

Fault patches that no longer applied
====================================

The first ``make logic_faults`` after the gate's shut between reads ended
with exit 1, because three of its six patches no longer applied
(``runs/logic_faults_before_rebase.log``). The patches for the gate check
and the termination result register had not applied since lonar_top took
its reset from the reset synchroniser (reset_n in place of rst_n), and the
one for the first opening after idle met the new lines of lonar_idle.

Each patch was made again on the current RTL with the same fault, the
gate check's toggle flop now reset by reset_n as the rest of the logic is.
The run then caught every fault as before, the byte fault again only in
``tests/lonar_byte_tb.sv`` (``runs/logic_faults.log``).
