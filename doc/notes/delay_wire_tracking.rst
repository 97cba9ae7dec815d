.. ===========================================================================
.. delay_wire_tracking.rst    Fine step against coarse step with doubled wires
.. ===========================================================================

With every wire capacitor at 0.30 fF instead of 0.15 fF (``LONAR_CWIRE=0.30``)
the line was no longer monotonic at ss. Seven fine steps grew from 2.7 to
3.6 ps each while a coarse stage grew only from 20.7 to 23.8 ps, so every
tap change stepped back by about 1.15 ps. Each fine unit then had a gate
load of two 1-fin devices and its own 0.15 fF wire on LOAD, and the wire
was about 37% of a fine step at ss against about 15% of a coarse step.

The requirement for every corner and both wire loads is a step of at least
0 ps, a step of at most 3 ps at ss, and a tap-change step b = C - 7f of at
least the mean fine step f of the tap, where C is the delay from the first
code of a tap to the first code of the next. With 8 fine steps a tap this
needs r = f/C just below 1/8 at every corner and wire load, and at ss a
coarse step near 16 ps at 0.15 fF. Every run below is the stepped sweep of
the delay bench outside signoff (``lonar.delay.run_sweep``), either cut to
codes 0 to 17 or as the bench's four parts of 32 codes. All figures are in
ps.

1. Larger units behind an input inverter
========================================

The unit loads were made 3-fin NMOS and PMOS gates behind 2-fin switches,
the fine inverters 18 and 10 fins, and the coarse capacitors 5 fins. A
7-fin inverter was placed ahead of the fine stage, so GCK keeps the load of
the former 7-fin fine input, and the buffer after the fine stage became a
single inverter, so TAP0 keeps its polarity. r now moved little with the
wire load (0.099 to 0.102 at ss, 0.096 to 0.098 at ff) and with corner,
but the fine steps were too small (f = 1.74 against C = 17.5 at ss, 0.15 fF),
so the tap changes gave 5.4 to 5.9 ps at ss. Codes 0 to 17.

2. Weaker fine inverters, full sweep
====================================

With 4-fin unit loads and fine inverters of 15 and 9 fins, r came to 0.127
at ss and 0.123 at ff (0.15 fF). The full sweep at ss with 0.30 fF showed
that the tap changes are not alike. C lay between 20.4 and 21.0 within a
mux group, but at the group changes it was 21.26 (code 32), 19.85 (code 64)
and 21.82 (code 96). The largest step was 3.11 (code 95 to 96) and the
smallest b - f was -1.28 (code 63 to 64). The same sweep with the code
leading the source edge by 400 ps instead of 150 ps gave the same group
change steps to within 0.15, so the code decode had settled. The shift
comes from the mux. Every tap select is shared by the four groups, so the
three unused group nodes toggle four stages before or after the selected
one, which at ss is close to half a strobe period.

3. Per-tap enables
==================

Each tap tristate was given its own enable, the tap select gated with the
group select, and a 1-fin device held the nodes of unused groups at a rail.
With 3-fin switches the spread of C at ss with 0.30 fF fell from 1.97 to
0.44, and the group changes now lay 0.2 below the other tap changes. With
coarse capacitors of 5 and 4 fins, a 3-fin second inverter in each coarse
stage, 4-fin unit loads, 3-fin switches and fine inverters of 21 and 12
fins, the full sweep at ss gave the figures below.

==========  ========  ========  ==========  ========
Wire load   step_max  step_min  min b - f   range
==========  ========  ========  ==========  ========
0.15 fF     2.36      1.66      0.04        252.0
0.30 fF     2.86      1.59      -0.18       290.8
==========  ========  ========  ==========  ========

The change was not kept, because the sweep decks no longer found their
operating point reliably. With NOR2 gates for the enables, whose stack nodes
float for 9 of the 16 taps, three of four sizings failed the operating point
at ff and one also at ss ("Transient op failed, timestep too small", after
gmin and source stepping). With a pass gate and a pull-down for each enable
and the unused group nodes held high, the parts starting at codes 32 and 96
still failed at ff at both wire loads, while the line without the enables
reached every operating point through dynamic gmin stepping alone. The spread
of C within a group at 0.30 fF (18.05 to 18.62) also left b - f below 0 at
ss, so this structure would need more work as well.

4. Coarse stage wire share
==========================

With coarse capacitors of 4 and 3 fins and 2-fin coarse inverters, C at ss
rose by 18.7% from 0.15 to 0.30 fF and f by 16.4%, so r fell from 0.120 to
0.117 and the tap changes at ss with 0.30 fF reached 3.36 to 3.64. The tap
wire then added more to a coarse stage than the unit wires added to a fine
step. A 3-fin second inverter in each coarse stage, with capacitors of 5 and
4 fins, brought the rise of C to 16% against 16 to 17% for f. Codes 0 to 17.

5. Tracked sizing with shared tap selects
=========================================

The line kept the shared tap selects of the first version. The
coarse stage has 5-fin NMOS and 4-fin PMOS capacitors and a 3-fin second
inverter. Each fine unit has 4-fin gate loads behind 3-fin switches, and
the fine inverters are 21 and 12 fins behind the 7-fin input inverter. The
four sweep parts gave the following figures (r is the mean of f/C over the
taps).

======  =========  ========  ========  ==========  ========  ======
Corner  Wire load  step_max  step_min  min b - f   range     r
======  =========  ========  ========  ==========  ========  ======
tt      0.15 fF    2.05      1.19      0.29        194.9     0.121
tt      0.30 fF    2.44      1.07      -0.34       219.0     0.122
ss      0.15 fF    2.92      1.30      -0.69       251.6     0.124
ss      0.30 fF    3.76      1.53      -0.70       291.9     0.124
ff      0.15 fF    2.00      0.56      0.05        156.3     0.119
ff      0.30 fF    2.28      1.01      0.09        172.7     0.120
======  =========  ========  ========  ==========  ========  ======

The line is monotonic at both wire loads and the range at ff stays above
150 ps. The step limit at ss holds at 0.15 fF but not at 0.30 fF, and b is
smaller than f at ss at both wire loads and at tt with 0.30 fF. All the
failing steps lie at the mux group changes of section 2 (3.76 from code 95
to 96 and a b - f of -0.70 from code 63 to 64 at ss with 0.30 fF), while
every tap change within a group meets both limits. The group changes must
be made alike before the line can meet the step limit at ss with doubled
wires. The delay bench at ss with 0.15 fF gave the same delays as the sweep
to within 0.001 ps.

6. Per-tap enables on the tracked sizing
========================================

The tracked sizing of section 5 was given the per-tap enables of section 3
(a NOR2 of the inverted tap and group selects for each tap, and a 1-fin
device holding each unused group node at VSS, later at VDD). At ss with
0.30 fF three of the four parts ran, but at ff the parts starting at codes
0, 32 and 64 failed their operating point after gmin and source stepping.
Without the hold devices source stepping found it, with the unused group
nodes floating at 0.44 V.

An operating point of the sweep deck at ss matched all 185 nodesets of the
line to within 0.2 V, and the same deck without its two samplers and two
dividers converged at once by plain Newton iterations. The loads had no
nodesets, and their latches left Newton without a start. The committed
line with the former sampler had reached its operating point at ff only
through dynamic gmin stepping (a sweep of codes 0 to 9, with the line and
nodesets of that version). The sweep deck and the strobe chain deck now
carry the loads' DC state with CK low as nodesets (``LOAD_STATE`` in
``lonar/delay.py``, read from an operating point at ff). The enables were
not tried again after this fix.

7. Tap buffers
==============

Each tap was given its own 3-fin inverter ahead of its tristate, which
loads the stage as the tristate's input did, so that the Miller load of the
toggling group nodes sits on the tap buffers and not on every fourth stage.
The mux output then has the other polarity, so CK and CKB were taken from
the other predriver. With the loads' nodesets every sweep part at every
corner and wire load reached its operating point by plain Newton
iterations, and the four parts gave the following figures (min b/f is the
smallest tap-change step over the mean fine step of the tap before it).

======  =========  ========  ========  ========  ========  ======
Corner  Wire load  step_max  step_min  min b/f   range     r
======  =========  ========  ========  ========  ========  ======
tt      0.15 fF    2.10      1.15      1.25      197.3     0.120
tt      0.30 fF    2.28      1.31      0.94      221.5     0.122
ss      0.15 fF    2.77      1.58      0.97      256.1     0.122
ss      0.30 fF    3.16      1.78      0.88      294.9     0.123
ff      0.15 fF    1.85      0.63      1.17      158.1     0.119
ff      0.30 fF    2.02      1.03      1.24      174.0     0.120
======  =========  ========  ========  ========  ========  ======

The spread of C at ss with 0.30 fF fell from 2.60 to 1.34 ps, but the
group changes still stood apart, and the step from code 95 to 96 stayed
above 3 ps with doubled wires. The change was taken out, because the strobe
chain deck of the delay bench (pads to CK, at code 0) then found no
operating point. Its start deck at tt ran 240 s without converging, with
or without the loads' nodesets and with or without the line's own, where
the line of section 5 converges in 16 s by dynamic gmin stepping. The
delay bench at tt with 0.30 fF stopped there. The cause was not traced.

8. Kept
=======

The line keeps the sizing of section 5 with shared tap selects, and the
sweep and chain decks keep the loads' nodesets of section 6. With them the
sweep parts at tt and ff reach their operating point by plain Newton
iterations, while the parts at ss still need dynamic gmin stepping. The
step at ss with doubled wires (3.76 ps, code 95 to 96) and the tap-change
steps at the group changes stay open in the pending list. The sweeps of
this note were run outside signoff and are not kept in runs/.
