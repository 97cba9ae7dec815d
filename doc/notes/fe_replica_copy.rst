.. ===========================================================================
.. fe_replica_copy.rst    ZQ replica loaded by part of fe_gain
.. ===========================================================================

ZQ replica loaded by part of fe_gain
====================================

zq_replica first carried a copy of fe_gain's first stage with a capacitor
for the second stage's gate. At 1 MHz the first stage's input resistance
depends on its gain, and that gain depends on the feedback resistor of the
next stage, which the copy lacked. The fe_rin testbench compared the replica
with fe_term at the calibrated code, as the following table shows. The first
row was run with the SLVT RF switches of that time.

===========================  =======  =======  =======  =======  =======
Load in the replica          tt       ss       ff       ss_cold  ff_hot
===========================  =======  =======  =======  =======  =======
First stage (%)              0.53     0.23     0.91     0.53     0.43
First two stages (%)                           -0.43    -0.55
Whole of fe_gain (%)         0.000    0.000    0.000    0.000    0.000
===========================  =======  =======  =======  =======  =======

The replica now carries the whole of fe_gain with the same 4 fF stand-in for
the sampler inputs. The two extra stages draw current only while the ZQ path
is on.
