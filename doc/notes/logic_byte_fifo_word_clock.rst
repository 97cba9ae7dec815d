.. ===========================================================================
.. logic_byte_fifo_word_clock.rst    Byte split over two controller clocks
.. ===========================================================================

Byte split over two controller clocks
=====================================

lonar_top built one FIFO for each pin, each with its own write pointer,
Gray synchroniser pair and empty flag, and each gearbox kept its own
word-clock flop, used as an enable in the rck domain. The eight pins
moved together only because their clocks were ideal in simulation. In
silicon the routed rck reaches the eight write pointers and the eight
synchronisers at different times, so a write pointer change that lands
near a clk edge can be seen one clock later on one pin than on the others.
That pin's word then leaves one controller clock after the rest of the
byte, and the controller receives a byte made of two writes.

The byte now has one FIFO with 128-bit entries, one write pointer, one read
pointer and one synchroniser pair, so the eight words of a byte cannot
part. One word-clock flop serves all eight gearboxes. It toggles on the
falling rck edge, half an rck period from the rises that move the gearbox
history, and its output passes through the inverter cell word_clock_driver,
whose output is the FIFO's write clock and the net at which the flow
declares the word clock. rst_div sets the flop, so the word clock is low
while the gate is shut and its first rise comes at the fall after the first
rck rise. The FIFO thus takes the same words as before, history[slip +: 16]
after every odd rck rise, and the framing of the logic datasheet, section 4,
is unchanged. The depth stays at eight entries. At 10 Gb/s the word clock
runs at clk's rate and the writer sees the bytes held plus the read
pointer's synchroniser lag, so four entries read full and drop bytes, which
the FIFO testbench shows when its depth is cut to four.

One difference remains. The old FIFO wrote on the rck rise that found its
word-clock flop high, so an opening of an odd number of rck rises wrote one
word fewer than the new word clock, which rises at the fall after the last
rise. A divider whose output is low while the gate is shut cannot wait for
a rise that has not come, and one that is high in reset gives a spurious
write clock edge when rst_div rises after an odd count. The extra word lies
after the read's postamble and is taken by no checker or finder.

tests/lonar_fifo_tb.sv drives lonar_top's byte path at 1.25 GHz rck against
the 625 MHz clk at sixteen phases over one clk period, and at 625 MHz rck at
eight phases, writes numbered words on every pin and compares every byte
read. No byte is lost, doubled or made of words of two writes.
