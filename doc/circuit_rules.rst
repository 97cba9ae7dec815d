.. ===========================================================================
.. circuit_rules.rst    Netlist rules for every LONAR cell
.. ===========================================================================

1. Cells
========

Every block is one hand-written SPICE subcircuit in ``cells/<block>.sp``,
named after the file. Signal ports come first in the order of the port table
below, and the supplies VDD and VSS come last. Buses are written MSB first as
separate ports (``ZQ4 ZQ3 ZQ2 ZQ1 ZQ0``).

The following table gives the ports of each block.

=============  ====================================================
Block          Ports
=============  ====================================================
tx_driver      D PAD VDD VSS
fe_term        IN OUT EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS
fe_gain        IN OUT EN VDD VSS
vref_replica   VREF EN VDD VSS
zq_replica     PAD ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 EN VDD VSS
zq_comparator  INP INN CK OUT VDD VSS
strobe_amp     INP INN EN OUT OUTB VDD VSS
preamble_gate  CLK CLKB GATE_EN GCK GCKB RST_DIV VDD VSS
delay_line     CK_IN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CK CKB VDD VSS
sampler        IN VREF CK CKB Q QB VDD VSS
divider        CK RST CK2 CK2B CK4 CK4B VDD VSS
demux          D CK2 CK2B CK4 CK4B Q3 Q2 Q1 Q0 VDD VSS
=============  ====================================================

2. Devices
==========

Only ASAP7 FinFETs (``nmos_slvt``, ``nmos_lvt``, ``nmos_rvt`` and the PMOS
equivalents), ideal resistors and ideal capacitors are used inside a cell. No
B, E, F, G, H, S or W element and no XSPICE model appears in a cell or between
cells. Instance names of FinFETs start with N, because the models are OSDI
devices. Gate length is the model cards' default, and devices are sized with
``nfin`` and ``nf``.

Every FinFET carries junction areas and perimeters from one rule. Each finger
owns one source and one drain region, 27 nm long (half the 54 nm gate pitch)
and nfin fin pitches of 27 nm wide:

=========  ======================================
Parameter  Value
=========  ======================================
ASEJ       nf x nfin x 7.29e-16 m2
ADEJ       nf x nfin x 7.29e-16 m2
PSEJ       nf x 2 x (nfin + 1) x 27e-9 m
PDEJ       nf x 2 x (nfin + 1) x 27e-9 m
=========  ======================================

The values are written as numbers on each device line.

Resistors are written ``{value*rscale}`` and capacitors ``{value*cscale}``,
so the corner's passive spread reaches them. Every net inside a cell that is
not a port carries a wire capacitor ``{cwire*cscale}`` to VSS. The top level
puts the same load on each net between cells.

Each device line has a short comment giving the reason for its size.

3. Simulation
=============

Every run uses ``set num_threads=1`` and a maximum time step of 1 ps or less,
except where a step study chose a longer one: the delay bench's sweep and
chain at 2 ps (doc/notes/delay_bench_cpu.rst), and the lane's sending run
with the model's clock phase and GCK wake-up decks at 1.5 ps
(doc/notes/lane_time_step.rst).
ngspice can abort on ASAP7 with exit code 0, so each script reads the log for
errors and aborts rather than trusting the exit code. The corners are those of
the locked limits (tt at 0.70 V and 25 C, ss at 0.665 V and 105 C, ff at
0.735 V and -40 C), and the crossings are ss at 0.665 V and -40 C and ff at
0.665 V and 105 C.
