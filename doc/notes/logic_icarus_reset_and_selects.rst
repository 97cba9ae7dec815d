.. ===========================================================================
.. logic_icarus_reset_and_selects.rst    Icarus limits met by the RTL
.. ===========================================================================

Icarus limits met by the RTL and its reset test
===============================================

The first reset test found unknown bits on rd_valid of every pin, although
every flip-flop has a reset. The testbench declared rst_n with an initial
value of 0, which gives no falling edge, and the FIFO write side, clocked by
rck, never saw a clock while rck was stopped. Its pointers stayed unknown
and reached rd_valid through the empty flag. The testbench now starts rst_n
unknown and drives it low at time 0, which is a falling edge, as a power-up
reset is. A testbench that drives lonar_top must do the same.

Icarus Verilog 13 also refused a packed-array parameter (the eight training
seeds), and it warns on every constant part-select inside an always_comb
block, which a bench that fails on any compiler output would take as an
error. The seeds are one 56-bit vector, pin 0 in the low seven bits, and the
part-selects moved to continuous assignments or casts.
