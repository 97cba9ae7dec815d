.. ===========================================================================
.. channel_branch_fit.rst    Skin and dielectric branch fit weighting
.. ===========================================================================

Branch fit of the skin and dielectric loss
==========================================

The first fit placed the poles of the skin sections and dielectric branches
at fixed log-spaced frequencies and weighted each frequency by the size of
the target. The skin fit then missed by up to 60% at the ends of the band,
and the dielectric fit, weighted by the whole admittance, missed the
conductance by about its own size. The single-trace ladder, evaluated as a
cascade of two-ports against the line equations, was 0.3 dB off at 5 GHz
and 0.16 dB off at 2 GHz.

Absolute weights are what the loss sees, because an error in series
resistance or shunt conductance adds to the attenuation directly. The fit
now uses absolute weights on a log-spaced grid from 50 MHz to 25 GHz and
moves the poles by a bounded coordinate search. With four skin sections and
two dielectric branches per cell, the victim of ``line_dq`` in ngspice is
within 0.03 dB of the equations from 100 MHz to 5 GHz and 0.14 dB high at
10 GHz.
