.. ===========================================================================
.. divider_bench_measure_variables.rst    Vector values in meas arguments
.. ===========================================================================

Vector values in ngspice meas arguments
=======================================

The first ``benches/divider.sp`` passed vector values to ``meas`` through
``$&name`` substitution, for example ``when v(ck)=$&h`` and
``from=$&t_rst``. ngspice turned each into an internal name (``vexprint1``)
and every such measure failed at tt. The value is now copied into a
variable first (``set h = "$&h"``) and the measure uses ``$h``. The supply
parameter is not visible in the control block either, so the benches
measure the supply node and take half of it as the threshold.
