.. ===========================================================================
.. delay_group_change_step.rst    Largest delay step at ss above 3 ps
.. ===========================================================================

Largest delay step at ss
========================

With 10-fin MOS capacitors on each coarse stage, the delay bench at ss
(``signoff sim signoff/lonar.toml delay --corner ss``) gave a largest step
of 3.29 ps against the specification's 3 ps. The large steps lay at the tap
changes, and most of all at the changes of mux group (codes 32 and 96).
Every fine step inside a tap stayed below 2.95 ps.

A tap change removes the seven fine loads and adds one coarse stage, so its
step is one coarse stage less seven fine steps. At a group change the edge
also takes another group tristate and group node, which adds a few tenths
of a picosecond. With 10 fins the coarse stage was about 2.5 ps longer than
seven fine steps at ss, so the group changes came out above 3 ps. At ff the
tap changes gave the largest steps (3.1 to 3.9 ps), and the fine steps the
smallest (0.84 ps).

The following table lists the attempts, each run as the four sweep parts of
the bench at ss and ff outside signoff (``lonar.delay.run_sweep``).

=======  ===============================  ============  ==========  ===========
Attempt  Change                           step_max, ss  range, ff   step_min
=======  ===============================  ============  ==========  ===========
1        coarse capacitors 10 to 9 fins   2.94 ps       204.9 ps    0.95 ps, ff
=======  ===============================  ============  ==========  ===========

With 9 fins the tap changes at ss lie between 1.29 and 2.17 ps, and the
group change from group 2 to group 3 gives 2.75 ps. The largest step at ss
is now a fine step (code 94 to 95). The fine stage was not changed, so the
fine steps and the smallest step at ff stay as before. The margin to the
3 ps limit is under 0.1 ps and rests on the fine steps, so a change in the
fine units must be followed by a new ss sweep.
