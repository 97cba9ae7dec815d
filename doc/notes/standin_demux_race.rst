Stand-in demux race on CK4
==========================

The first behavioural demux in benches/standins.sp gave 9 to 11 bit errors in
144 on the stand-in lane at tt (``python3 -m lonar.lane --standins``), in
three of the eight word slots and only in some words.

Cause: its second rank sampled the even first-rank latch on CK4 edges, and
CK4 toggles on the CK2 rising edge that also updates that latch, so the
capture raced the update. Undriven set and reset pins (a node named ``nul``
instead of ``NULL``) added unknown states on top.

Fix: the even bit is moved to CK2 falling before the second rank, so both
halves of a pair change 200 ps from every CK4 edge, and all four outputs are
retimed to CK4 falling. The stand-in lane then ran with 0 errors in 144 bits.
The transistor demux must respect the same rule (no rank samples data that
changes on the same divided edge).
