.. ===========================================================================
.. logic_zq_live_termination.rst    ZQ search that drove the live termination
.. ===========================================================================

ZQ search that drove the live termination
=========================================

One zq_code bus fed fe_term and zq_replica. A search started while reads
ran stepped the DQ and strobe terminations through its trial codes (16, 8,
12 and on), and code 8 lies outside the termination's calibrated range. A
search that ended out of range left code 0 or 31 on the terminations, and
with the override bit set the replica compared at the override code, so
the search ended low whatever the resistor.

lonar_zq now keeps a result register, loaded only when a search ends ok.
fe_term takes term_code, which follows that register or, with MODE[4], the
override, and moves only after the gate has been shut for GATE_SHUT_CLOCKS
with rd_gate low. The replica alone takes the code on trial, and rx_slice
has a second code port (TERM) for the terminations. A new termination code
does not hold a read off, so it waits for a gap between reads. The logic
bench's zq_during_reads case runs a search on another resistor and one out
of range while reads run, and a training with MODE[4] set.
