.. ===========================================================================
.. model_vref_settling_runtime.rst    VREF wake-up run too long with a slow VREF
.. ===========================================================================

VREF wake-up run too long with a slow VREF
==========================================

The first VREF wake-up deck of the model bench held VREF with the DQ
termination and fe_gain in one deck, and doubled a 4 ns run until VREF was
quiet over the last half of the run. With the VREF decoupling capacitor
written as 1n, VREF settled to 2 mV after 1.29 us, which took eleven runs
and 101 s of CPU time at tt, most of it in the last three runs.

The cost came from the front-end devices, which are static after EN but are
solved at every step of a microsecond-long run. The idle current of the
front end now comes from an operating-point deck of its own, the VREF deck
holds only vref_replica, the ZQ tap and the samplers' reference devices, and
each run is four times longer than the one before, at most eight runs. The
same case now settles at 1.29 us after six runs and 6.3 s of CPU time, and
the normal 1 pF case at 1.27 ns after one run.
