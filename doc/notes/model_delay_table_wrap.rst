.. ===========================================================================
.. model_delay_table_wrap.rst    Model's delay table one period short at ss
.. ===========================================================================

Delay table past one strobe period
==================================

The first trained lane at ss erred on 64 of 128 bits at the lag that the
RTL's slip and the model's framing gave (17), and was error-free at the lag
that a search found (15). Its pin trained to code 74, where the model's
delay table gave -8.4 ps over code 0, against 191.5 ps from the same decks.

The table comes from two stepped decks, codes 0 to 56 and 64 to 120. Each
deck's first code was measured from the first CK edge more than 20 ps after
its launching CK_IN edge. The source toggles from the start of the run, so
when the line's delay exceeds one period less 20 ps, that edge is the reply
to the CK_IN edge before. At ss code 64 takes 263.6 ps, so every code of
the second deck came out one period (200 ps) short. Centring is blind to a
whole period, which is why the logic bench's training and the model's eyes
looked right, but the framing moved by one CK edge, two bits of the
gearbox's stream. At tt code 64 takes 200.8 ps and was measured right by a
margin of under a picosecond.

The first code of each deck is now found from the deck's first CK_IN edge,
which has no edge ahead of it, as the delay bench does. The ss table reads
191.5 ps at code 74 and 331.3 ps at code 127, the delay bench's range, and
tt is unchanged (135.3 ps at code 68). A test drives the measurement with
a 290 ps line that replies to every edge.
