.. ===========================================================================
.. fe_enable_nodesets.rst    Front-end operating point without stepping
.. ===========================================================================

Front-end operating point without stepping
==========================================

With gmin and source stepping off, no front-end cell reached its operating
point from the default start with every node at 0 V. vref_replica alone failed
at tt with KLU, with the default solver and with 500 iterations, and fe_term
and fe_gain failed the same way. A single unit inverter with its input tied
to its output converged, so the enable logic and its header and footer are
the cause. The cells of the first lane fail the same test.

Nodesets on the enable nets alone are enough. The rule is the following:

- EN high: enb0 at 0 V and en0 at VDD. A leg K (1 to 5) has enbK at 0 V and
  enK at VDD where ZQ bit K-1 is set, and the reverse where it is clear.
- EN low: every enb net at VDD and every en net at 0 V.
- fe_gain and vref_replica: enb and en as for the base leg.

With these nodesets fe_term converged at code 0 and vref_replica converged,
both at tt. Nodesets on enb0 and en0 alone were not enough for fe_term. The
whole lane at tt (delay codes 0 and 23) still failed with nodesets on the
front-end cells only, so the other cells need their own known state before
the lane's operating point runs without stepping.
