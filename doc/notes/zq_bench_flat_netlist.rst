.. ===========================================================================
.. zq_bench_flat_netlist.rst    Nested subcircuits lost under sign-off
.. ===========================================================================

Nested subcircuits lost under sign-off
======================================

The zq bench passed when run by hand and failed at once under
``signoff sim`` with ``unknown subckt: ... term_copy``. zq_replica.sp
defines term_copy and the fe_gain copy inside zq_replica, but the netlist
that signoff supplies lists them as top-level subcircuits ahead of
zq_replica. The bench copied each of its five cells by name and so dropped
them.

The bench now copies each cell after every top-level subcircuit it
instantiates, in the order of first use. The device lines then come in the
same order from either form of the netlist, so a seed draws the same
threshold shifts by hand and under signoff. A test checks this on a nested
and a flat copy of one small cell.
