Lane operating point with the default solver
============================================

The first lane deck with every block but the delay line on transistors
spent ten minutes of CPU in its operating point at tt before the transient
began. ngspice's dynamic and true gmin stepping both failed and source
stepping finally converged (``python3 -m lonar.lane --standins --real ...``).

Cause: about 1300 BSIM-CMG devices with several bistable blocks (latches,
dividers, the demux) in one matrix, which the default sparse solver handles
slowly and Newton from zero handles badly.

Fix: the lane deck sets ``.options klu``. The operating point of the whole
transistor lane then takes 17 s against 64 s with the default solver, with
the same node voltages to 0.1 uV (VREF 0.35759 V at tt).
