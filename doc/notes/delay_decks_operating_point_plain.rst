.. ===========================================================================
.. delay_decks_operating_point_plain.rst    Delay bench decks without stepping
.. ===========================================================================

Delay bench decks without stepping
==================================

The sweep parts of the delay bench at ss and every deck of its strobe chain
reached their operating point only through dynamic gmin stepping. The
chain's decks took their start from a deck of the chain at tt, which
stepped at every corner, and the sweep parts at ss stepped from the line's
and loads' nodesets. Three attempts were made to have these decks converge
by plain Newton iterations from their known DC state, with
``gminsteps=0 srcsteps=0``. Every run below is the delay bench (or its
EN-low deck) outside signoff, and its figures are compared with the CI run
on 44daacd (``runs/signoff_ci.log``). A run record ends with the decks whose
log shows a fallback.

1. Stack nodes of the group muxes
=================================

With stepping off, sweep part 0 at ss failed on a singular pivot at the
internal drain of a coarse stage's MOS capacitor
(``n.xdelay.xstage13.ncp#di``), and the transient operating point then
stopped on "timestep too small". In runs by hand, not kept, the stepped
solution agreed with the line's nodesets everywhere but at the PMOS stack
nodes of the three unselected group muxes. Those nodes sit between two off
devices and leak to near VDD, while the line's known state put them at
VSS. With the solved values on those three nodes alone the deck converged
at once, and with the solved values on the loads alone it did not.

The delay bench's decks now place each unselected group's stack node at
VDD (``group_stacks``), and the sweep decks run with stepping off and fail
when the log shows a fallback. The lane, capture and model decks keep the
former line state, because they were not run again. At ss the bench
(``runs/delay_op_attempt_1_ss.log``) gave every figure within 0.003 ps,
and no sweep part fell back. The chain's start decks still stepped, also
with the stack nodes set. The stepped solutions of both decks left the
falling-edge sampler balanced at mid-rail (0.34 V on both of its
StrongARM outputs in the EN-low deck at ss, ``runs/delay_idle_levels.log``),
where the known state starts it resolved.

2. Known state of the chain
===========================

In runs by hand, not kept, the chain deck at tt converged without stepping
from its solved state, but not when the front end's outputs, the preamble
gate or the reference divider were left out of it. The chain's known state
(``chain_state``) therefore gives the following nodes, and leaves the front
end's internal nodes to Newton:

- the enable nets, as before;
- the pads and the fe_term outputs at the rest level (0.474 VDD) with EN
  high, and at the source levels and VSS with EN low;
- fe_gain's and strobe_amp's outputs, and strobe_amp's header and footer
  nodes, at their logic levels with DQS_T low;
- preamble_gate open with CLK low, with its two stack nodes between off
  devices at VDD;
- the reference divider in the state of the loads' divider on CK;
- the line at code 0 with the stack nodes of section 1, and the loads.

Every chain deck starts from this state at its own corner, so the two
start decks at tt are gone. The run without mismatch and the 20 seeds run
with stepping off. The bench at tt, ss and ff
(``runs/delay_op_attempt_2_tt.log``, ``_ss.log``, ``_ff.log``) found every
sweep part, the run without mismatch and every seed without a fallback.
The EN-low deck converged without stepping at tt and ff, but not at ss. The
table below gives the largest changes against CI, in ps.

=============================  ========  ========  ========
Figure                         tt        ss        ff
=============================  ========  ========  ========
Largest step                   0.000     -0.003    0.000
Range                          0.000     +0.001    0.000
Worst seed's duty error        +0.011    +0.007    0.000
First period's duty error      -0.049    -0.056    -0.055
Bench, ``cpu_minutes``         12.77     11.81     14.79
=============================  ========  ========  ========

The first period's duty error moves most, because the chain no longer
starts with a balanced sampler. Every other delay, duty error and capture
distance lies within 0.011 ps. The CI run took 17.71, 17.22 and 20.22 CPU
minutes with the whole CI on the machine, so those figures compare only
loosely, but the bench now runs two fewer decks at every corner and no
stepping in the sweep parts at ss.

3. EN-low deck at ss
====================

With EN low at ss the front end's nodes settle on leakage far from their
levels at tt. The stepped solution puts the DQS_T fe_term output at
0.600 V and its header node at 0.602 V, against 0.034 V and 0.144 V at tt
(``runs/delay_idle_levels.log``), most likely lifted by the leakage of the
off headers against the hold device. In a run by hand, not kept, the deck
started from the tt solution scaled to the supply gave NaN at every node
after the first Newton iteration.

The EN-low deck then took its front end from a first solve of a smaller
deck, the pads, both front-end legs and strobe_amp with EN low, both with
stepping off (``runs/delay_op_attempt_3_tt.log``, ``_ss.log``,
``_ff.log``). At tt and ff both decks converged, with 53.408 and 3.254 nA
of idle current against 53.409 and 3.254 nA in CI. At ss the smaller deck
failed in the same way (singular pivot at ``xterm_dqsc.g5``, then
"timestep too small"), so the change was taken out. Runs by hand, not
kept, found that a single fe_term with its pad high fails at ss from its
enable nets alone, with or without KLU and the 1 TOhm shunt, and that the
whole deck converges only from the stepped ss solution itself.

4. State
========

The sweep decks, the run without mismatch and the seeds reach their
operating point by plain Newton iterations at every corner, and the bench
fails if one of them needs a fallback. The EN-low chain deck keeps its
fallbacks and needs dynamic gmin stepping at ss, which stays open in the
pending list. The capture decks' idle deck (``capture_idle``) falls back to
dynamic gmin stepping at every corner in the same records and was not part
of these attempts.
