.. ===========================================================================
.. logic_bench_cost.rst    Logic bench CPU time and what it characterises
.. ===========================================================================

Logic bench CPU time
====================

1. Cost by deck
---------------

The logic bench took 12.2 CPU minutes in the last whole CI run, of which
10.8 were the model's characterisation, against the 10 minutes that LONAR
architecture, section 7, plans for it. Run by hand with every case on two
cores (``taskset -c 4,5``, ``LONAR_WORKERS=2``) on 78dd7d1, with each
ngspice process timed on its own through a wrapper that adds about 0.15 s
a deck, it took 11.85 CPU minutes and 6.7 minutes of wall time. The characterisation took 10.27, of which 10.15 were ngspice,
and the sixteen cases in one Icarus process 93 s. The CPU of each deck in
that run is given in the following table, in seconds.

===============================  ======  ======  ======  ======
Deck                             tt      ss      ff      Sum
===============================  ======  ======  ======  ======
Wake-up, 10 Gb/s                 63.2    59.8    67.1    190.1
Clock phase, 5 Gb/s              37.2    33.9    38.1    109.2
Delay table, codes 64 to 120     30.4    34.0    33.7    98.1
Delay table, codes 0 to 56       32.5    28.9    34.3    95.6
Clock phase, 10 Gb/s             28.2    26.0    30.7    85.0
Front-end cascade                13.1                    13.1
Aperture                         3.4     3.4     3.3     10.0
ZQ node decks                    4.3     0.7     0.6     5.7
Driver, Zin, VREF and idle       2.0                     2.0
Total                            214.4   186.5   207.8   608.8
===============================  ======  ======  ======  ======

The tt node decks were 37, the 32 of the code table and the five that the
search visits, which the table holds already. At ss and ff only the five
search decks run.

2. Fields read by the cases
---------------------------

Every access to a ``Params`` field was logged by case, corner and rate
key in a copy of the tree, with the checks and copies of the parameters
left out, while the sixteen cases ran on the parameters of that run. The
fields read are given in the following table. A read takes the channel
and cascade fields (driver levels and edges, termination, cascade), the
capture timing, both clock phases, the aperture, the delay table, GCK's
wake-up and the VREF trace at its corner and rate.

===============================  ======================================
Cases                            Fields read
===============================  ======================================
registers                        none
zq, zq_from_idle, timeout        ZQ nodes, tap, offset, tau and idle
                                 tap at tt
zq_out_of_range                  the same, with the replica trip
                                 points and VDD
code_change                      reads at tt, 10 Gb/s, no ZQ field
zq_during_reads, mode_change,    ZQ fields and reads at tt, 10 Gb/s
deskew_10g, prbs, idle_10g
deskew_5g, idle_5g               ZQ fields and reads at tt, 5 Gb/s
gate_postamble                   ZQ fields and reads at tt, both rates
isolated_read                    ZQ fields at tt, reads at tt, ss and ff,
                                 10 Gb/s
byte                             ZQ fields at tt, reads at tt, ss and ff,
                                 both rates
===============================  ======================================

The idle cases also read the VREF settling time. No case reads the idle
current, the cascade's fit error, the duty error or the added delay, but
every read checks that each field of its parameters is finite and the
duty error credible, so a corner that is read needs its 10 Gb/s clock
phase deck, and tt its idle deck. With every case asked for, every deck of
the table above gives a field that a case reads.

3. Changes
----------

The bench now takes from each case the fields that it reads and
characterises those alone. The ZQ table at tt is the node deck of every
code with the VREF wake-up deck, reads at tt are characterise's whole run
with the delay table (the 5 Gb/s phase deck only for a case that reads at
5 Gb/s), and reads at ss and ff are the timing and framing there.
Registers alone characterise nothing. The following were shared or
dropped.

* The search's ZQ code at tt is read from the code table, which holds
  the five node decks it visits, so 32 node decks run in place of 37.
* The wake-up deck of ss and ff runs as its own job, once for both rates,
  and no longer through the idle-exit cache, whose lock held the other
  corner's wake-up job and a worker while it ran.
* The decks of every corner start from one pool, the longest first, after
  the ZQ codes, in place of a pool per corner.

Every deck that gives a field keeps its circuit, step and stop time. With
every case the parameters at tt, ss and ff were the same as before, field
by field and bit for bit, and so were the printed figures of every case.
The ZQ-only run gave the same ZQ and VREF fields at tt bit for bit, and a
run of code_change alone (reads at tt at 10 Gb/s, 3.2 CPU minutes) the
same fields that it reads.

The cases run in Icarus processes side by side after one build, byte in
one and the other fifteen in another, which took them from 95 s of wall
time in one process to 51 s in the runs of section 5.

4. Replacements tried
---------------------

Two cheaper decks were tried for the capture timing and the 10 Gb/s
clock phase, and neither was kept, since each moved a field by more than
0.1 ps. The capture timing depends on the state that the idle exit leaves on
weakly driven nodes (the wake-up deck shunts each node through 1 GOhm),
and the first GCK edge after its idle-exit opening already lies 3.2 ps
(tt), 0.6 ps (ss) and 3.9 ps (ff) before the one after its normal
opening. The attempts are given in the following table, as the first GCK
and RCK rises less those of the wake-up deck's normal opening, and the CK
phase less that of the phase deck.

=======================================  ===============  ===============  =========
Deck                                     tt               ss               ff
=======================================  ===============  ===============  =========
Phase deck, its own opening              -3.55, -3.56 ps  -1.77, -1.76 ps  -3.54,
                                                                           -3.53 ps
Normal opening from a DC state with EN   -2.30, -2.30 ps  +0.69, +0.68 ps  no
high, 0.3 ns in                                                            operating
                                                                           point
CK phase in that deck after 1.8 ns       +0.71 ps         +1.33 ps         none
of strobe
=======================================  ===============  ===============  =========

A relative tolerance of 1e-2 in the wake-up and 10 Gb/s phase decks at
tt, as the delay bench takes, moved no field by more than 0.01 ps and
took the phase deck from 28.2 to 24.5 s, but the wake-up deck was no
faster. It was not taken, because it loosens the tolerance of decks that
give figures.

5. Cost after
-------------

The CPU of one deck moved by up to 25% from run to run on this machine,
because other work ran on its other cores, so the two versions were run
side by side on the same two cores and their core slots, a4f6aff and the
same commit with the changes above, each with every case and each deck
timed as before. The results are given in the
following table.

================================  =========  =========
Item                              Before     After
================================  =========  =========
CPU minutes, whole bench          12.71      12.31
CPU minutes, characterisation     11.09      10.69
ngspice CPU of the decks          657.1 s    635.3 s
Decks                             70         65
Icarus processes for the cases    1          2
Wall time of the cases            95 s       51 s
================================  =========  =========

The difference in CPU is that of the run-to-run spread, since the same
decks ran less five node decks of 0.1 s each. Run alone on the same two
cores later, on a busier machine, the bench took 13.31 CPU minutes, 11.64
of them the characterisation, and 6.7 minutes of wall time, of which 53 s
were the build and the cases. The aim of 10 CPU minutes is not met and
cannot be met with these decks, since the ngspice runs that give the
fields read take 10.1 to 11.6 CPU minutes on their own.

6. Planted ZQ fault
-------------------

The fault of ``tests/faults/zq_last_bit.patch`` is caught by zq,
zq_from_idle and zq_out_of_range, which read the ZQ table alone, so a
short run of those three characterises 32 node decks and the VREF
wake-up deck at tt in place of the whole of tt (214 s of decks in the
table of section 1)::

    python3 -m lonar.logic --cases zq,zq_from_idle,zq_out_of_range --check

It was run on copies of the tree under /tmp, one with the patch applied
(``patch -p1``, ``PYTHONPATH`` set to the copy), on the same two cores.
The results are given in the following table.

==============  ====  ===========  =========  ==================================
Tree            Exit  CPU minutes  Wall time  Cases
==============  ====  ===========  =========  ==================================
Clean copy      0     0.12         5.0 s      all three pass
Patched copy    1     0.12         5.4 s      all three fail
==============  ====  ===========  =========  ==================================

On the patched copy the search finds code 13 against the model's 14 in zq
and zq_from_idle, and with 20 Ohm it ends ok at code 31 where the model
gives high, so the training asks for a read, which the ZQ-only parameters
cannot shape. The run prints one line for each of the three, the first
being ``logic: case zq failed``. The same command in the work tree itself
took 0.20 CPU minutes and 8.6 s, because its node decks, which read their
cells from the tree and write their results into it, took 7.8 s of CPU
there against 4.5 s under /tmp. timeout and zq_during_reads were not
picked: timeout passes on the patched copy, and zq_during_reads needs the
whole of tt.

7. Deck settings of the bench
-----------------------------

Every deck that gives a field runs at its largest time step for nearly its
whole length. At tt the wake-up deck took 4273 time points over 6.2 ns at
1.5 ps, the delay table decks 3165 and 3115 over 5.6 ns at 2 ps and the
5 Gb/s and 10 Gb/s clock phase decks 2092 and 1538 over 3.0 and 2.1 ns at
1.5 ps. ngspice's own statistics (``rusage all``) for the tt wake-up deck
gave 10674 Newton iterations on 4273 points, 63 of its 70 s of transient
time being the device evaluation, and its operating point took another
1507 iterations of gmin stepping (7.4 s). The CPU of a deck therefore
follows its simulated time and its iterations a point, of which ngspice
needs at least two.

The settings that were tried are given in the following table, each
against the decks' defaults at tt, ss and ff with the largest change of a
field that a case reads. The decks ran by themselves on cores 4 and 5
(``taskset -c 4,5``, ``LONAR_WORKERS=2``) in build/logic_cut.

==========================================  =========================  ==========================================  =====
Setting                                     Decks                      Largest change                              Taken
==========================================  =========================  ==========================================  =====
Largest step 3 ps (4 ps in the delay        wake-up, both phase        1.86 ps (first CK edge, ff), 5.7 ps         no
table)                                      decks, delay table         (delay table, ff)
Static preamble 1.0 ns in place of 2.5 ns,  wake-up, both phase        0.43 ps (first CK4 edge, ff), 0.86 ps       no
1.2 ns strobe ahead of the window 0.6 ns    decks                      (CKB phase at 10 Gb/s, ss)
Static preamble 2.0 ns, strobe ahead of     wake-up, both phase        0.11 ps (first CK edge, ss), 0.083 ps       no
the window 1.0 ns, relative tolerance 1e-2  decks                      (CKB phase at 10 Gb/s, tt)
Relative tolerance 1e-2, end of run and     wake-up, both phase        0.016 ps (CK phase at 5 Gb/s, tt)           yes
drain bound as below                        decks, delay table
==========================================  =========================  ==========================================  =====

With the 3 ps step the wake-up deck took half the time points but only
about a quarter less CPU, because each point took more iterations. A
relative tolerance of 1e-2 took the tt wake-up deck from 10674 to 10096
iterations, and 9930 with abstol 1e-9 and vntol 1e-5 added, which was not
pursued. The clock phases and the capture timing still drift while the
strobe settles, so no settling period could be shortened.

The bench now runs its own decks with the following settings, and the
lane, model and delay benches run the same decks as before, because each
setting is an optional argument whose default gives the old deck.

* The wake-up deck and the 5 Gb/s clock phase deck take a relative
  tolerance of 1e-2.
* The wake-up deck ends 0.5 ns after the first rising strobe edge of its
  second burst, at 6.0 ns in place of 6.2 ns. The last edge measured, the
  first CK4 rise at ss, comes 0.42 ns after that strobe edge.
* The delay table's tap changes wait for a line delay bound of 110 ps and
  2.1 ps a code in place of 120 ps and 2.9 ps a code, and its runs end on
  the same bound, at 5.13 and 5.06 ns in place of 5.58 and 5.57 ns. The
  bound lies 15 ps or more above the line's delay at ss, and a later CK
  edge fails the run.

The 10 Gb/s clock phase deck keeps its tolerance. With 1e-2 its CKB phase
at ff moved by 0.005 ps, and the code that isolated_read and byte trained
for pin 3 at ff went from 68 to 67. Run again with the ff clock phase
fields of the defaults, isolated_read gave 68, and with the ff delay table
or capture timing of the defaults it still gave 67.

8. Cost with the new settings
-----------------------------

Two copies of the work tree under /tmp, one with the bench's decks at
their defaults and one with the settings above (the 10 Gb/s phase deck
then also at 1e-2), were run side by side with every case on cores 4 and 5,
each with ``LONAR_WORKERS=2`` and each deck timed as in section 1
(``python3 -m lonar.logic --folder build/logic_cut/before`` and
``.../after``). The copy with the defaults gave the parameters of section
5 again, bit for bit. The CPU of each deck in those runs is given in the
following table, in seconds, before and after.

==============================  ============  ============  ============  ============
Deck                            tt            ss            ff            Sum
==============================  ============  ============  ============  ============
Wake-up, 10 Gb/s                78.7, 68.9    70.4, 88.8    105.3, 77.9   254.4, 235.6
Clock phase, 5 Gb/s             55.3, 56.9    53.7, 50.4    49.0, 49.8    158.1, 157.1
Delay table, codes 64 to 120    41.1, 38.8    37.0, 38.6    46.6, 38.3    124.7, 115.7
Delay table, codes 0 to 56      43.0, 38.0    40.3, 34.2    41.6, 47.2    124.9, 119.5
Clock phase, 10 Gb/s            38.4, 35.5    37.7, 35.2    36.9, 34.9    113.0, 105.6
Front-end cascade               14.4, 14.1                                14.4, 14.1
Aperture                        3.4, 3.4      3.4, 3.9      3.4, 3.4      10.2, 10.7
ZQ node decks                   5.2, 4.9      0.6, 0.7      0.8, 0.9      6.6, 6.4
Driver, Zin, VREF and idle      3.4, 2.1                                  3.4, 2.1
Total                           282.8, 262.6  243.1, 251.7  283.8, 252.5  809.7, 766.7
==============================  ============  ============  ============  ============

The whole bench took 14.71 CPU minutes against 15.58, the characterisation
12.94 against 13.66 and the decks 767 s against 810 s, 5% less. Both runs
are slower than those of section 5, because they shared the two cores and
the machine was busier. The sixteen cases passed in both, and the printed
figures were the same except the 5 Gb/s and 10 Gb/s deskew offsets (0.02 ps
at most) and the ff code of pin 3 of section 7.

The work tree itself, with the 10 Gb/s phase deck at its default, was then
run alone on the same cores (``python3 -m lonar.logic --folder
build/logic_cut/final``). It took 14.21 CPU minutes and 7.1 minutes of wall
time, the characterisation 12.35 and the decks 736 s, on a machine that
gave the decks of the defaults 810 s side by side and 635 s in section 5.
Its sixteen cases passed, and its printed figures were those of the
defaults, except that the 5 Gb/s deskew offsets moved by 0.02 ps at most.
The fields that gave way are given in the following table against the
parameters of section 5, at tt, ss and ff. The channel, cascade, ZQ and
VREF fields and the aperture are equal bit for bit, since their decks did
not change.

===================================  ==============================  ==============================  ===================
Field                                Before (tt / ss / ff)           After (tt / ss / ff)            Largest change (ps)
===================================  ==============================  ==============================  ===================
CK phase, 10 Gb/s (ps)               124.412 / 168.104 / 97.146      124.412 / 168.104 / 97.146      0.0000
CKB phase, 10 Gb/s (ps)              24.044 / 67.816 / 197.152       24.044 / 67.816 / 197.152       0.0000
CK phase, 5 Gb/s (ps)                126.796 / 169.964 / 98.982      126.780 / 169.960 / 98.968      0.0160
CKB phase, 5 Gb/s (ps)               326.198 / 369.499 / 298.461     326.191 / 369.496 / 298.457     0.0063
Duty error (ps)                      -0.368 / -0.288 / 0.006         -0.368 / -0.288 / 0.006         0.0000
Capture gck_first (ps)               58.480 / 77.566 / 46.890        58.474 / 77.570 / 46.890        0.0052
Capture rck_first (ps)               78.922 / 104.178 / 63.062       78.918 / 104.185 / 63.061       0.0070
Capture ck_first (ps)                129.963 / 174.038 / 101.251     129.955 / 174.045 / 101.248     0.0085
Capture ck4_first (ps)               151.615 / 202.285 / 118.319     151.607 / 202.291 / 118.322     0.0078
Capture rck_minus_ck4, 10 Gb/s (ps)  727.307 / 701.893 / 744.743     727.311 / 701.894 / 744.738     0.0047
Capture rck_minus_ck4, 5 Gb/s (ps)   1527.307 / 1501.893 / 1544.743  1527.311 / 1501.894 / 1544.738  0.0047
Capture ck4_edge, rck_edge           0 / 0 / 0                       0 / 0 / 0                       0.0000
Delay table, code 127 (ps)           194.816 / 251.374 / 155.957     194.816 / 251.376 / 155.957     0.0017 (every code)
GCK wake-up (ps)                     1600 / 1600 / 1600              1600 / 1600 / 1600              0.0000
Aperture (ps)                        3.0 / 3.0 / 1.0                 3.0 / 3.0 / 1.0                 0.0000
===================================  ==============================  ==============================  ===================

The settings take about 5% off the decks, so the bench stays near 11.8 CPU
minutes at the load of section 5 and the aim of 10 CPU minutes is not met.
Within 0.1 ps a deck can only lose its iterations a point and the time
after its last measured edge, and the clock phases and capture timing
still drift when the strobe's settling time, the static preamble or the
largest step is cut.
