.. ===========================================================================
.. logic_byte_alignment_clocks.rst    Byte alignment in one controller clock
.. ===========================================================================

Byte alignment in one controller clock
======================================

lonar_byte was combinational. The largest of the eight found positions, the
boundary taken from it and the eight slips and fit checks taken from the
boundary all lay between the PRBS finders' found_position registers and
lonar_train's status register and the trained slip and boundary registers.
A trial of the flow timed that path at 4432 ps at the slow corner against
the 1600 ps controller clock. The alignment step needs the result only once
after its read, so the path was made sequential in place of a multicycle
exception.

lonar_byte now has a start input and a done output and takes one pin a
clock. Eight clocks find the latest position, one clock forms the boundary,
and eight more give each pin's slip and clear the fit flag when a pin lies
outside the boundary's two words. done follows 18 clocks after start. The
finders hold their positions until the next find_start, which comes only at
the next training. lonar_train judges no_first_bit as before when the
alignment read has drained, and otherwise starts lonar_byte and waits for
done before it judges byte_spread or raises slip_commit. The status and the
trained registers are loaded only from lonar_byte's registers.

The results are the same as before, since the same rule is applied to the
same positions. Training ends 19 clocks later when the alignment passes or
ends with byte_spread.
