.. ===========================================================================
.. zq_bench_operating_point.rst    ZQ bench operating points from stepping
.. ===========================================================================

ZQ bench operating points from stepping
=======================================

The first code table of the zq bench ran 65 operating points of the replica
deck in one ngspice run and took 121 s at tt. Every one of them failed
dynamic gmin stepping and converged only by source stepping, about 1.9 s a
point. The enable logic of each leg (the enable inverters, the NAND gates
and their series nodes) and the headers and footers start at 0 V, where
plain Newton iterations do not find the state.

Each deck now sets nodesets from the code: the enable, NAND, header and
footer nets of every instance are found by name in the cell netlist, a leg's
index gives its ZQ bit, and every other net of a stage starts at the trip
point. gmin and source stepping are switched off, and a log that shows
stepping or a transient operating point fails the bench. A deck now takes
about 0.1 s.

Three cases still fell back to the transient operating point. The decision
deck did so until the comparator's output load and clock nets got nodesets
(OUT low, the load inverter's output at VDD, CK at 0 V). After the
termination cells were redesigned, the Rin deck at tt failed at 8 of 96
code and seed pairs with its pads guessed at the data levels, and the node
deck at ff failed at code 22 with the pad pulled to VDD.

Both decks now start with their 40 Ohm source at the trip point, where the
pad is nearly open, and reach the data levels by DC sweeps in five steps,
so every point starts from its neighbour's solution. The nominal node deck
writes its last state with ``wrnodev``, and the decision deck at the same
code starts the replica from it.

At ff the node deck of seed 9 still fell back at codes 14 and 16, also when
started from the nominal state. Seeding one cell at a time showed the
comparator as the cause. With CK held low some of its nodes float on
femtoamperes, as in the comparator testbench, and that seed's draws left
the matrix singular. The node deck now carries the same 10 GOhm ``rshunt``
as the comparator decks, and a seed's node deck starts from the nominal
state at its code. Both failing cases then converge without stepping.
