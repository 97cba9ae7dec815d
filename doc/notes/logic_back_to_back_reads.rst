.. ===========================================================================
.. logic_back_to_back_reads.rst    Reads inside the gate hold framed off slip
.. ===========================================================================

Reads inside the gate hold framed off the trained slip
======================================================

lonar_idle reloaded its hold counter when rd_gate rose with the gate still
open, so gate_en stayed high from one read into the next and RST_DIV never
pulsed between them. The dividers and gearboxes then kept their count
through the static strobe, and the next read's first bit landed off the
trained slip. The logic bench took a read that found the gate open as a
fault of its own and held its controller lock until the gate had closed,
so no case placed a read there.

The back_to_back case now does. Its controller releases the lock when
rd_gate falls, and the analog slice raises rst_div 460 ps after gate_en
falls in a stopped strobe, or not at all when gate_en is back high by
then. Run on a copy with the hold reload put back
(``tests/faults/logic_gate_restart.patch``), the gate stayed open through
all eleven reads at each rate, none of the ten reads inside the hold got
an opening, and every byte of those reads was missing at 10 and 5 Gb/s
(``runs/logic_faults.log``).

The clk edge that samples a rising rd_gate with the gate open now drops
gate_en, and the next edge raises it again when the opening rule of the
logic datasheet allows. The decision is taken on the first edge and held
in one flop, so the wide code compare reaches only that flop and the path
that closes the gate gains one gate term. A shut of one clock costs one
clock of rd_gate lead, two periods plus 600 ps (3.8 ns), which the
datasheet gives with the least spacing of two reads. With the repair every
read inside the hold was shut for one clock and delivered whole at the
trained boundary at both rates, eight of them at 3.8 ns of static strobe
(``runs/logic_bench.log``). The routed flow has not been run on this RTL.
