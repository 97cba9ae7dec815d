.. ===========================================================================
.. fe_off_legs.rst    Disabled fe_term legs that still conducted
.. ===========================================================================

Disabled legs kept their NMOS
=============================

The first leg netlist switched each leg with a PMOS header and a transmission
gate in series with its RF slice. A leg with its ZQ bit low lost its PMOS but
kept its NMOS from OUT to VSS, with the gate still on the pad. Every disabled
leg therefore pulled OUT down and added NMOS gm to the stage.

The fe_rin testbench at tt with code 13 showed it. The trip point fell from
0.332 V to 0.309 V, fe_gain's output sat at 0.399 V instead of the trip point,
Rin read 34.6 Ohm and A1 read 1.49.

Each leg now has an NMOS footer gated by the same enable as its RF switch, so
a disabled leg has no path to either rail. The footer is part of the unit (16
fins a unit) and is carried by fe_gain and vref_replica as well, so every trip
point still matches. After the change the same run gave a trip point of
0.332 V at every code.
