Demux output order in the first transistor lane
================================================

The first lane with every block on transistors gave 46 bit errors in 144 at
tt, although the eye at the sampler input was 457 mV and 0.92 UI wide.

Cause: the bit recovery read Q3 as the earliest bit of each demux word, as
the stand-in demux had it. The transistor demux puts the earliest bit on Q0
(its datasheet, section on output order).

Fix: ``DEMUX_ORDER`` in ``lonar/lane.py`` is Q0 to Q3, and the stand-in
demux was changed to the same order. The same recorded waveform then gave 0
errors in 144 bits, with every rising CK edge within 0.3 ps of the eye
centre. The errors were in the reading, not in the circuit.
