.. ===========================================================================
.. logic_byte_word_boundary.rst    Byte assembled from two different words
.. ===========================================================================

Byte assembled from two different words
=======================================

Each pin's gearbox took history[slip +: 16] from 32 bits of history, with
a slip of 0 to 15 that the PRBS finder gave as the first bit's offset
within a word. The trainings at ss on the line before the wire changes left
one pin with its first data bit at stream bit 15 while the others found
theirs at 16. That pin took slip 15 and the others slip 0, so it wrote its
first data word one word clock before the rest, and every word it
delivered paired with the other pins' word before it. The finder and the
logic bench's reference slips both worked modulo 16 and judged each pin on
its own, so every case passed.

The finder now reports the whole position of the first data bit, its word
since the opening and its bit. lonar_byte takes the word before the latest
pin's as the byte's boundary and gives every pin the slip from there, 0 to
31, and the gearbox keeps 48 bits of history so that a slip of 31 still
holds a whole word. Pins whose first bits lie more than one word apart end
training with byte_spread. tests/lonar_byte_tb.sv drives first bits at 15,
16, 17 and 31 and compares whole bytes, and every data case of the logic
bench now compares bytes at the place that the model's sampling instants
give.
