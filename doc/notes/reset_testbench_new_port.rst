.. ===========================================================================
.. reset_testbench_new_port.rst    Reset test stopped on lonar_top's new port
.. ===========================================================================

Reset test stopped on lonar_top's new port
==========================================

The first whole CI run after lonar_top gained term_code ended its spec
check in ERROR at reset_unknown. The reset testbench connects lonar_top
with a wildcard, and Icarus found no net for the new port, so the reset
bench printed no figure. The unit tests had passed, because they parse the
reset bench's log and build only the other testbenches.

The reset testbench now declares term_code and counts its five bits among
the outputs (230 in all). The three testbenches of lonar_top take their
nets and register tasks from one shared include file, so a new port is
declared once, and the training and byte testbenches their far end from a
second.
