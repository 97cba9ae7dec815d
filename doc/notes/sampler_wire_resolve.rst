.. ===========================================================================
.. sampler_wire_resolve.rst    Sampler resolve time at doubled wire load
.. ===========================================================================

Sampler resolve time at doubled wire load
=========================================

With every local wire at 0.30 fF (``LONAR_CWIRE=0.30``) the sampler took
59.4 ps at ss to resolve 20 mV, against 51.1 ps at 0.15 fF and the 60 ps
limit of the specification. A probe of the resolve run (the resolve deck
with the inner nodes written out) showed where the time went at ss and
0.30 fF. The StrongARM output reached half swing 14.5 ps after CK, the
buffer output 23.9 ps, the falling set-reset latch output 33.7 ps and the
rising one 46.9 ps, and the rising output needed another 12.5 ps from half
swing to 90% of VDD. More than two thirds of the time was therefore spent
in the buffers and the NOR latch, and most of that in the rising NOR
output. That output rises through two PMOS in series, and only after its
partner has fallen. More tail current would have shortened only the first
14.5 ps and loaded CK, so the latch was changed instead.

Each attempt below was run with the resolve deck alone at ss. The
thresholds are nominal (no mismatch) from the offset deck with 15 search
steps, after a held one unless stated. The 20-seed offset run was made
only on the final sizing.

The following table gives the attempts that were not kept.

=======  =============================================  ===========  ===========  ==============
Number   Change                                         Resolve at   Resolve at   Nominal
                                                        0.15 fF      0.30 fF      threshold at
                                                        (ps)         (ps)         ss (mV)
=======  =============================================  ===========  ===========  ==============
(start)  none                                           51.1         59.4         4.18
1        feedback input next to the NOR output          50.6         59.0         4.15
2        as 1, feedback NMOS cut to one fin             48.6         56.8         4.15
3        PMOS pull-up gated by the StrongARM output     38.4         44.1         4.47 / 3.82
4        as 3 with one fin                              42.3         49.0         4.34 / 3.96
5        NMOS follower pull-ups, one and two fins       46.9, 46.0   54.5, 53.4   4.18
=======  =============================================  ===========  ===========  ==============

1. Feedback input next to the output
------------------------------------

The PMOS gated by the opposite latch output was moved next to the NOR
output, and the PMOS gated by the buffer next to VDD, since the feedback
input switches last. The rising output gained, but the falling output now
discharges the middle node of its stack through the feedback device as
well, and lost almost as much. The net gain was 0.4 ps.

2. Lighter feedback pull-down
-----------------------------

Attempt 1 with the feedback NMOS of each NOR cut from two fins to one,
which loads the opposite output less and fights its rise less. It gave
56.8 ps at 0.30 fF, 5% to spare, because the rising output still waited
for the falling one.

3. and 4. Pull-up gated by the StrongARM output
-----------------------------------------------

A PMOS from VDD to each latch output, gated by the StrongARM output of the
same decision (out_in for hold_q), drove the rising output at the same
time as the falling one. With two fins the resolve time at 0.30 fF fell to
44.1 ps. The gate of that PMOS loads out_in with a capacitance that depends
on the state held from the previous bit, the fault of the note "Set-reset
latch load gave the sampler memory". The nominal threshold at ss
was 4.47 mV after a one and 3.82 mV after a zero, a memory of 0.65 mV
(0.48 mV at tt) against 0.05 mV before. With one fin the memory was
0.39 mV and the resolve time 49.0 ps. Both were rejected, because the
buffers exist to keep the latch state off the StrongARM outputs.

5. Follower pull-ups alone
--------------------------

An NMOS follower from VDD to each latch output, gated by the buffer output
of the opposite side (set for hold_q), lifts the rising output to about
VDD less a threshold while its partner falls, and the PMOS stack finishes
the rise. The buffers keep it off the StrongARM outputs, so the threshold
did not move with the held bit. With the buffers and NOR latch as before
it gave 54.5 ps with one fin and 53.4 ps with two, short of the 10% to
spare, because the buffer and the NOR pull-down were still slow to start
the decision.

Fix
---

The kept latch combines attempts 1, 2 and 5 with faster buffers and NOR
pull-downs. A sweep of the resolve run at ss and 0.30 fF over the buffer
PMOS (two to six fins), the buffer NMOS (one or two), the NOR PMOS (four or
six), the NOR pull-down (two to four), the follower (two to four) and the
stack order gave 41.2 ps at best. The following sizes were kept, 3.4 ps
slower than that with eight fewer fins on each side.

=======================  ==========  ==========
Device                   Before      After
=======================  ==========  ==========
Buffer PMOS              2 fins      4 fins
Buffer NMOS              1 fin       1 fin
NOR PMOS (each)          4 fins      4 fins
NOR pull-down, buffer    2 fins      3 fins
NOR pull-down, feedback  2 fins      1 fin
Follower                 none        3 fins
Feedback PMOS            next to     next to
                         VDD         output
=======================  ==========  ==========

The bench then gave 44.6 ps at ss with 0.30 fF and 39.3 ps at 0.15 fF,
with the worst offset of 20 seeds unchanged (11.1 and 11.6 mV) and no
memory at ss (4.16 mV after either bit). The buffers put five fins of gate
on each StrongARM output instead of three. No net was added, and the CK
and CKB loads are unchanged.
