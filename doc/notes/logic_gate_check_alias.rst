.. ===========================================================================
.. logic_gate_check_alias.rst    Gate check that aliased with the controller clock
.. ===========================================================================

Gate check that aliased with the controller clock
=================================================

lonar_top saw rck through a flop that toggled on every rck rise and a
three-flop synchroniser on clk, and took rck_seen from a change of the
synchronised toggle. At 10 Gb/s rck runs at 1.25 GHz, so the toggle runs at
625 MHz, the controller clock's own rate. The synchroniser sampled one
phase of it and read a constant for as long as rck ran, so rck_seen could
only pulse after the last edge, and only for an odd count of edges. The
training read's postamble of 24 strobe periods gives 23 rck edges and
passed, while a legal postamble of 28 periods gives 24 and ended training
with gate_timeout.

The first rck edge after an opening now sets a level, which rst_div clears
when the gate shuts. The level is synchronised to clk and collected through
the read and its drain, and the gate step is judged once the read has
drained. The logic bench's gate_postamble case trains at both rates with
postambles of 24 and 28 periods, and the timeout case still ends with
gate_timeout when no strobe comes.
