.. ===========================================================================
.. fe_switch_leakage.rst    RF switch leakage with the ZQ path off
.. ===========================================================================

RF switch leakage with the ZQ path off
======================================

With EN low the pad of zq_replica sits at VDD through the 40 Ohm reference,
and OUT is held at VSS. Each open RF switch of fe_term then has the whole
supply across it. The tapped legs need 8 switch fins per unit, so the switches
hold several thousand fins, and with SLVT devices the reference current was
far above leakage level. The zq_off testbench gave the following currents at
the calibrated codes.

============  =======  =======  =======  =======  =======
Switch        tt       ss       ff       ss_cold  ff_hot
============  =======  =======  =======  =======  =======
SLVT (uA)     10.2     67.7     0.87     0.34     113
LVT (uA)      1.23     15.8                       29.4
RVT (uA)      0.141    2.62     0.049    0.019    4.98
============  =======  =======  =======  =======  =======

The switches are now RVT. They pass current only and are not part of the
unit, so the trip points are unchanged. Rin moved by under 0.5% at code 15,
and A1 rose from 0.26 to 0.33 at tt because the switches now hold more of RF.
With SLVT switches the 2-fin hold device also lost to the leakage, and OUT
rose to 0.14 V at ss. With RVT switches OUT stays within 22 mV of VSS.
