.. ===========================================================================
.. logic_bench_handshakes.rst    Logic bench read stale training results
.. ===========================================================================

Logic bench read stale training results
=======================================

The first runs of the logic bench failed two cases on results that
lonar_top had not produced yet.

zq_out_of_range ran a training with the 20 Ohm resistor and then one with
80 Ohm, and reported the second as ending with zq_high. train_done stays
high from the end of a training to the next start, and the start reaches
the sequencer one clock after the COMMAND write. The bench waited for
train_done right after the write, so it took the first training's end for
the second's. The bench now waits for train_busy to rise after every
training start before it waits for train_done.

deskew_10g reported pin 1 with slip 0 where the model's capture puts its
first data bit at slip 1, while the read after training delivered every
word of that pin at its place. The trained slips are applied only once the
gate has been shut for GATE_SHUT_CLOCKS, a few clocks after train_done
rises, and the bench read the applied slip before that. It now waits until
STATUS[13] (code change pending) is low after training, and checks each
pin's applied code and slip against PIN_TRAINED before using them.
