.. ===========================================================================
.. fe_enable_drive.rst    Front-end enable nets too slow after EN
.. ===========================================================================

Front-end enable nets too slow after EN
=======================================

In a strobe chain deck at tt, started from its DC state, the termination's
enable nets were still moving nanoseconds after EN rose. en0 of the strobe
termination sat at 0.44 V 1 ns after EN and reached 0.69 V only after about
3 ns, and enb0 fell from 0.58 V to 0.06 V over the same time. Meanwhile the
termination's Rin was off, the pad swing was 20% larger, and the chain's
pad-to-CK delay moved by 14 ps until the nets settled.

Cause: each enable net drove several hundred femtofarads of header, footer
and RF switch gates from a 2-fin or 8-fin inverter. enb0 of fe_term alone
carries about 520 fF (6100 header fins and 2440 switch fins), and each leg's
nets hung on a 2-fin NAND2. fe_gain's headers hung on a 2-fin inverter. The
footers of fe_gain and vref_replica were gated by a net named en, which
SPICE reads as the EN port itself, so the footers loaded the EN line with
about 130 fF a fe_gain and a 2-fin inverter drove that line back from enb.
The enable testbench (``benches/enable_fe.sp``) gave settling times to 2%
of the supply of up to 5.4 ns at tt and 6.3 ns at ss.

Fix: every enable net is driven by a tapered buffer at a fan-out of about 5
a stage, sized for EN rising. The final stage's second device is half the
width, so a net whose leg is unused holds its rail against the kick of its
own leg's OUT and footer nodes. The buffers are RVT, because the wake
devices are the ones that are off in idle. LVT buffers settled 12 ps sooner
at ss but added 3.2 uA of idle current to fe_term at ss, and SLVT would add
more. The footers of fe_gain and vref_replica now sit on a net of their own,
en_footer, so the EN port sees only the first stage of each buffer. With
that, every enable net settles within 66 ps of EN at ss, and the analog DC
state is unchanged.

The nodesets of the zq bench name enable nets by the pattern of the old
cells and start every other net at the trip point. From that start the new
buffer nets did not converge without stepping, so the bench's rule now also
knows the buffer nets (trunk_b, base_b, footer_b and nandK follow enb, trunk,
base, en_footer and legK follow en), and so does the common rule of the
other benches (``lonar.bench.enable_state``). The NAND2 of each leg keeps its old
order, EN side at the output, because with the ZQ device there the
bench's guess for the stack node is wrong for an unused leg and the
operating point failed for that reason alone.
