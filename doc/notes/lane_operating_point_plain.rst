.. ===========================================================================
.. lane_operating_point_plain.rst    Whole-lane operating point without stepping
.. ===========================================================================

Whole-lane operating point without stepping
===========================================

The whole lane deck does not reach its operating point by plain Newton
iterations at tt, with gmin and source stepping switched off
(``.options gminsteps=0 srcsteps=0``). Three attempts were run at code 0
(and code 23 in the third), each on the cells of the linear termination.

1. KLU with the delay line's nodesets from ``lonar.delay.nodesets``: the
   first iteration already gave NaN at every node, ngspice reported a
   singular matrix at the far-end driver's output drain and the transient
   operating point failed with "timestep too small".
2. KLU without nodesets: singular pivots at the internal drain node of the
   delay line's MOS capacitors (``xstage5.ncp#di``). Adding
   ``gshunt=1e-12`` moved the singular pivot to ``xrx.ck`` and the
   transient operating point failed again.
3. Nodesets at every one of the 4951 circuit nodes, taken from the last
   point of a 3 ns power-up transient of the same deck with the gate shut
   (``python3 -m lonar.lane --op-only``, which ``make op`` records): the DC
   solution failed with a singular pivot at the reference divider's
   internal clock node (``xrx.xref_div.ckn``), at codes 0 and 23 alike. The
   default sparse solver without KLU had not finished after 10 minutes.

Cause, as far as these runs show: with stepping off, nothing but the
nodesets holds the internal drain and source nodes of BSIM-CMG devices that
are off with zero drain-source voltage, and the KLU factorisation treats
those near-empty rows as singular before Newton can start. The delay line
alone converges this way (see the delay line note), so the trouble lies in
the other blocks of the full deck, which the power-up state did not cure.

The third attempt was void at first. Its nodesets were written as
``v(v(node))`` and ngspice ignored them (doc/notes/lane_power_up_state.rst).
It was run again (``make op CORNER=tt``, ``runs/op_tt.log``) with the
power-up state's names mended and the enable buffers of
doc/notes/fe_enable_drive.rst, at codes 0, 23, 63 and 127: every code
failed again. The DC solution stopped on a singular matrix that ngspice
placed at the output drain of the bench's far-end strobe driver
(``xtx_dqsc.drain``), as in the first attempt, and the transient operating
point then failed with "timestep too small".

State: three attempts stand and none converged. The lane's own runs keep
``.options klu`` and start from rest (``uic``) with the known state of the
enable nets and the delay line as ``.ic``, and hold the sources for 2.2 ns
before the first bit. The operating-point check stays open in
``signoff/pending`` (``lane_op_plain``) as a miss after three attempts.
