.. ===========================================================================
.. logic_sweep_code_skew.rst    Window edges one code late, gate hold long
.. ===========================================================================

Window edges one code late and a gate hold one clock long
=========================================================

The first run of the top-level testbench trained every pin one code late.
Each window came out as its true edges plus one (pin 0 gave 21 to 62 for a
window of 20 to 61). The sequencer raised the result strobe of a centring
read and stepped the sweep code on the same clock, so lonar_deskew took each
pass flag with the next code. The result now goes out first, and the code
steps on the following clock.

The same run held gate_en for seven clocks after rd_gate fell against a
GATE_HOLD_10G of six, because the hold counter closed the gate only on the
clock after it reached zero. The gate now shuts on the clock that finds one
or less, so it falls on exactly the hold-th edge that samples rd_gate low.
