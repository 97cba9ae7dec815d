.. ===========================================================================
.. zq_idle_decision_step.rst    Time step through the ZQ idle decisions
.. ===========================================================================

Time step through the ZQ idle decisions
=======================================

At ss with low passives (ss_rc_low) the zq bench's transient from idle
stopped at 6.892 us, 0.56 ns after the fourth ZQ_CK rise, on a time step
too small with "trouble with node en". The bench printed no figure there
(make crossed on ac23917). The same deck with the step left free fails in
the same place in ``runs/zq_idle_step_ss_rc_low.log``, made by
``make zq_idle_step CORNER=ss_rc_low``.

Nothing at EN moves at that time. EN reaches only vref_replica's first
inverter through 200 Ohm, and ngspice names the first node in its matrix
whose Newton update is above tolerance. With EN's resistor shorted the
message named en, and with the resistor in place it named ck, in two runs
of the same record, so the name points at no fault. The comparator was
regenerating at the fourth comparison (code 18, the node 0.36 mV below the
tap), with SET_N at 0.45 V and RESET_N at 0.40 V.

The free step had grown to 36.5 to 48.7 ps through each regeneration, while
SET_N - RESET_N grows with a time constant of 41 to 70 ps (from 20 to
200 mV, 1 ps corners). Newton failed on the step after the last accepted
point, and ngspice then cut the step by 8 after each failure, down to
6e-20 s, with no Newton run converging (1010 iterations on that point).
In ngspice's public sources the next try starts from the last iterate of
the failed one, and the OSDI interface evaluates the BSIM-CMG devices at
that iterate, not at the accepted point, which explains why no shorter
step recovered. This was read in the sources and not traced in the run.
The circuit itself decides. With every step held short the same
comparison falls to RESET in 646 ps and the search ends at code 18, as in
the DC table.

Fix: the deck holds the step through every decision with a PWL source that
carries no signal and has a corner every 10 ps from each ZQ_CK rise to the
answer, 3.2 ns later. ngspice takes a short step after each corner, so the
largest step within a decision is 5.1 to 5.3 ps, a seventh of the shortest
regeneration time constant seen (36 ps at ss). The following table gives
the study at ss_rc_low.

==============  =========  ======  =======  ============  ====================
Step            Reached    Points  CPU (s)  Largest step  Decision times (ps)
                (us)                        (ps)
==============  =========  ======  =======  ============  ====================
free            6.892      1355    6.7      36.5 to 48.7  503 to 564, stopped
20 ps corners   7.008      5028    11.0     10.2 to 10.6  506.6 to 644.8
10 ps corners   7.008      8529    15.9     5.1           507.1 to 645.9
5 ps corners    7.008      15468   25.5     2.6           507.3 to 646.3
1 ps corners    7.008      72288   121      0.5           507.5 to 646.7
==============  =========  ======  =======  ============  ====================

With 10 ps corners every decision time lies within 1 ps of the 1 ps run at
ss_rc_low, ss and ff (``runs/zq_idle_step_ss.log``,
``runs/zq_idle_step_ff.log``), and node - tap at each rise within 1 uV.
The free step ran through at ss and ff but gave decision times up to 20 ps
short at ss (655.6 ps against 675.7 ps). The transient costs 13 to 16 CPU
seconds a pass instead of 4 to 7.

The added source showed a second weakness. The idle nodesets gave only the
enable nets of the replica, so its RF taps, switch nodes, headers,
footers and OUT started at 0 V with the pad at VDD. The operating point at
ss then took 80 plain Newton iterations, and with the source added, which
changes only the matrix order, it failed. Those nets now start at the pad
(RF taps, switch nodes and headers) or at VSS (the rest), and the
operating point takes 27 iterations at ss and ss_rc_low with or without
the source, and 36 at ff (op figures of the same records). The zq bench
then ran at tt, ss and ff and at the four crossings with every row met
(``runs/zq_spare_base_NAME.log``).

These runs were made on fe_term's 305-unit base leg. The records under
``runs/zq_NAME.log`` and ``runs/crossed_zq_NAME.log`` come from the
312-unit base that followed (see the note on spare ZQ codes at ss), with
the same held step.
