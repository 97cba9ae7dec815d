.. ===========================================================================
.. logic_bench.rst    Self-checking logic bench around the model
.. ===========================================================================

Logic bench
===========

1. Design
---------

The logic bench runs lonar_top in Icarus Verilog under cocotb and closes
every loop of the receive logic around the model. The testbench plays the
memory controller, the far end and the analog slice. As the controller it
drives clk, rst_n, the register port and rd_gate, and it answers every
rd_req with one training read. As the far end it sends each read with the
strobe held low for 2.5 ns, two periods of toggling preamble, the burst and
24 periods of postamble, every DQ pin low outside the burst. As the analog
slice it answers gate_en with rst_div, rck and the demux nibbles that the
model captures for that read at the delay codes that lonar_top drives when
the gate opens, and it answers zq_ck with the model's comparator decision at
zq_code, with the tap settled for the time since en rose.

The bench is a command bench with no corners, ``python3 -m lonar.logic``.
It characterises the model once through ``characterise_for_logic``, for the
fields that the cases asked for read (section 4), pickles the parameters
into its run folder and builds every file of ``rtl/`` once, with lonar_top
as the top. The run folder is SIGNOFF_DIR under signoff and ``build/logic``
otherwise, and the simulation is built in its own ``sim_build`` there. The
cases then run in one or more Icarus processes side by side, each in a
test folder of its own, and the bench gathers their records. The cocotb
cases are in ``lonar/logic_tb.py``, and the tables, references and
verdicts that they use are in ``lonar/logic.py``, which tests/test_logic.py
tests.

2. Stimulus
-----------

The controller drives its inputs on the falling edge of clk, so that
lonar_top samples them half a period later. The timing of a read is given
in the following table. Times are at the receive pads.

=====================================  ==========  ========================================
Item                                   Value       Note
=====================================  ==========  ========================================
clk period                             1.6 ns      625 MHz
rd_gate rise to first strobe edge      2.4 ns      inside the static preamble
The same with the gate still open      3.8 ns      the logic datasheet's least, read from
                                                   its table
Static strobe before a read            2.5 ns      at least, from the previous postamble
GATE_EN before the first strobe edge   100 ps      at least, else the read faults
rst_div after a gate_en rise           30 ps       the strobe being low
rst_div after a gate_en fall           460 ps      the strobe stopped (tt), and none if
                                                   gate_en is high again by then; 30 ps
                                                   after rck stops while the strobe runs
rd_gate fall                           100 ps      after the last data bit, on a clk edge
Answer to rd_req                       2 clocks    then one training read
Comparator answer after zq_ck          200 ps      held until the next zq_ck rise
Training read                          8 words     BURST_WORDS at its reset value
=====================================  ==========  ========================================

The model's capture (``model.capture``) gives the RCK rising edges of a read
on its own time axis and the QR and QF nibbles of every pin at each edge.
The testbench maps that axis onto simulation time by the first rising strobe
crossing, sets qr and qf half an RCK period before each rise and stops rck
once gate_en falls. It passes the time of the last en rise, so that a read
after an idle exit carries VREF's remaining error and a gate opened before
the strobe path has woken gives no capture and a fault. A read with a
postamble other than 24 periods sets ``stimulus.POSTAMBLE`` for the one call
of ``model.read_burst``, which takes it from there.

The controller makes one read at a time only up to the fall of its
rd_gate, so the next read can start while the gate is still open. Such a
read must see gate_en fall and rise again before its first strobe edge,
with rst_div high in between, and its rd_gate must not rise before the last
strobe edge of the read before. A read placed by its spacing lets rd_gate
rise that many ps after the last strobe edge of the read before, at any
phase of clk, in place of a falling clk edge.

Every change of a delay code or of the termination code is watched. A
change with gate_en high, rst_div low or rck running fails the case that
made it, as does a zq_ck rise with zq_en low.

Data is judged as bytes. The testbench keeps every clk cycle after the
opening in which rd_valid is set, and the eight words of each such cycle
form one delivered byte. Byte j of the burst sent (word j of every pin)
must be delivered byte B + j. The reference boundary B comes from the data sent
and the model's own sampling instants, never from the RTL's framing or a
search per pin. For every slot of the capture that drove the read, the
model knows which clock edge's decision it holds, and that decision's
instant less the middle of the pin's first-bit eye gives, in whole UIs, the
data bit it took. The slot that took bit 0 is the pin's first-bit position
in the gearbox's stream, and B follows from the eight positions by the
byte rule of the logic datasheet (section 4).

3. Cases
--------

Every case starts from reset, and each is checked against a value computed
apart from the RTL, from the model or from the datasheet. The cases are
given in the following table.

================  ===================================================  ==========================================
Case              Run                                                  Checked against
================  ===================================================  ==========================================
registers         every register read after reset, written with        register table of the logic datasheet,
                  0xFFFF, 0, 0xA5A5 and 0x5A5A (RW), written with      section 3, and the addresses that
                  0xFFFF (RO and unlisted addresses), a W1S field      lonar_regs decodes, both ways
                  written, and EVENT cleared bit by bit after a
                  wake-up and an idle entry
zq                search from COMMAND[1] after ten tap time constants  the model's code on the settled tap,
                  with the lane awake                                  status ok, ZQ_CODE[4:0] loaded
zq_from_idle      search started from idle, en and the search          the same code and status (LP-2)
                  together
zq_out_of_range   searches and trainings with 20 Ohm and 80 Ohm        the status that the model's nodes give
                  resistors                                            (high, low), the model's code, the
                                                                       training statuses of the datasheet, no
                                                                       read requested, no hang, ZQ_CODE[4:0]
                                                                       kept
zq_during_reads   training, then a search on 36 Ohm and one on 20      no termination change with the gate open
                  Ohm, each while reads run with gaps of 2 and 12      or rck running, no read dropped,
                  clocks, then a training with MODE[4] set             term_code at the 36 Ohm result and kept
                                                                       after 20 Ohm, ZQ_OVERRIDE on fe_term and
                                                                       the model's code from the search with
                                                                       MODE[4] (RL-3)
timeout           training with the strobe absent, and with no read    gate_timeout of the datasheet
                  sent at all
gate_postamble    trainings at both rates with postambles of 24 and    every training ends ok (RL-1)
                  28 strobe periods (an odd and an even RCK count)
code_change       a PIN_OVERRIDE code written with the strobe          the code moves only after gate_en falls
                  running                                              and before the next opening (SR-4)
mode_change       SWEEP_LIMIT_5G written to 30 and SWEEP_LIMIT_10G     results taken at codes 0 to 100 once each
                  to 100, training at 10 Gb/s, and MODE[0] and         in order, 100 lying below the code at
                  SWEEP_LIMIT_10G = 30 written when the sweep          which the pass maps give every pin a
                  reaches code 60                                      whole window, and the status that the
                                                                       pass maps give at code 100 (RL-5)
deskew_10g,       training at the rate, then one read at the trained   every pin's rising-sampler instant
deskew_5g         codes and slips                                      within 5 ps of its model eye middle, no
                                                                       code above the sweep limit,
                                                                       WORD_BOUNDARY and every slip from the
                                                                       model's instants, every byte at its
                                                                       reference place
prbs              training, then a read with MODE[2] set, then one     ERROR_COUNT and the bytes received
                  with one bit of pin 5 flipped                        against the bytes sent (0, then 1)
idle_10g,         training, then for reads of 24 and 28 postamble      gate shut before en falls and while en
idle_5g           periods: idle entry, 32 clocks of idle, exit, and    rises, gate opened exactly WAKE_CLOCKS
                  a read whose rd_gate rises in the clock before       after en and after the model's wake-up,
                  the WAKE_CLOCKS-th                                   first error-free byte within 64 word
                                                                       clocks of en (RL-4)
isolated_read     at tt, ss and ff: training at 10 Gb/s, then one      the byte sent at its reference place,
                  16-bit read with DQ low outside it                   zero bytes elsewhere (SR-1, LP-1)
byte              at tt, ss and ff, at both rates, with the model's    WORD_BOUNDARY and the slips from the
                  skews and with the pins spread evenly over 30 ps:    model's instants, every byte at its
                  training, then one read of eight random words a      reference place (RL-2)
                  pin
back_to_back      at both rates: training, then a read of four         every read inside the hold shut and
                  random words a pin and ten more whose rd_gate        reopened with rst_div high in between,
                  rises inside the hold of the one before, eight at    the least static strobe of the logic
                  the least spacing of the logic datasheet and two     datasheet met, every byte of every read
                  800 and 2400 ps later; two patterns take turns       whole at WORD_BOUNDARY, with the bytes
                                                                       shared out among the openings in order
                                                                       by the words each wrote (R5-2)
sweep_end         at ss: training at 10 Gb/s, then one read at the     results taken at codes 0 to the first
                  trained codes and slips                              code at which the pass maps give every
                                                                       pin a whole window, below the limit and
                                                                       at or below the reach code of the
                                                                       model's delay table, no code driven past
                                                                       it, every byte of the read error-free
                                                                       (R5-5)
================  ===================================================  ==========================================

The word clock counted by the idle cases is 16 UI (1.6 ns at 10 Gb/s and
3.2 ns at 5 Gb/s), from the en rise to the clk edge at which the first
error-free byte of the burst is delivered.

The RTL testbench ``tests/lonar_byte_tb.sv`` (run by tests/test_rtl.py)
covers what the model's corners do not reach. It drives lonar_top with the
pins' first data bits at 15, 16, 17 and 31 stream bits and in a second set
one word apart (16 to 47), trains at 10 and 5 Gb/s, and compares every
byte of a read at the place that the byte rule gives from those positions.
A set whose pins lie more than one word apart must end with byte_spread and
keep the earlier trained values.

4. Characterisation
-------------------

The bench characterises only the model fields that the cases asked for
read, in three groups: the ZQ table at tt, reads at tt and reads at ss and
ff, each read group at one or both rates. The groups that each case takes
are given in the following table.

================================  ========  ==========  ============
Cases                             ZQ table  Reads at    Reads at
                                            tt          ss and ff
================================  ========  ==========  ============
registers                         no        none        none
zq, zq_from_idle,                 yes       none        none
zq_out_of_range, timeout
code_change                       no        10 Gb/s     none
zq_during_reads, mode_change,     yes       10 Gb/s     none
deskew_10g, prbs, idle_10g
deskew_5g, idle_5g                yes       5 Gb/s      none
gate_postamble, back_to_back      yes       both        none
isolated_read, sweep_end          yes       10 Gb/s     10 Gb/s
byte                              yes       both        both
================================  ========  ==========  ============

The ZQ table is the node deck of every code at tt, from which the code
that lonar_zq's search finds is also read, with the VREF wake-up deck for
the tap's idle level. Reads at tt take characterise's whole run at that
code and the delay table. Reads at ss and ff take the timing and framing
at the corner's own searched code (the wake-up deck's capture timing for
both rates, the clock phases, the aperture and the delay table), and the
other fields are those of tt. A corner that is read always takes its
10 Gb/s clock phase deck, because every read checks the duty error that
it gives. The decks of every corner run in one pool, the longest first.

Three decks run with settings of the bench's own, which moved no field by
more than 0.02 ps at tt, ss or ff against the decks' defaults. The wake-up
deck and the 5 Gb/s clock phase deck take a relative tolerance of 1e-2,
the wake-up run ends 0.5 ns after the first rising strobe edge of its
second burst, and the delay table's tap changes wait for a line delay
bound of 110 ps and 2.1 ps a code, which a later CK edge fails (Logic
bench CPU time, note, section 7). The lane, model and delay benches run
these decks at their defaults.

A case that reaches for a field that the run did not characterise fails.
With the ZQ table alone, tt holds NaN outside the ZQ and VREF fields, and
a read that the model then cannot shape goes out without a strobe and is
recorded as a fault of that read. With registers alone nothing is
characterised.

5. Figures
----------

The bench prints ``cases``, ``failures``, ``case_NAME`` (1 for a pass, 0
for a fail), below each case the figures it measured, each named after its
case, and at the end ``cpu_minutes``, ``wall_minutes`` and
``core_wait_minutes``. The main figures are given in the following table.

=======================================  ===============================================
Figure                                   Meaning
=======================================  ===============================================
zq_code, zq_code_model                   code found and the model's settled code
zq_from_idle_tap_error_mv                tap less its settled value at the first
                                         comparison
deskew_RATE_offset_ps_pinN               trained rising-sampler instant less the eye's
                                         middle, modulo one UI
deskew_RATE_offset_ps_worst              largest of those
deskew_RATE_max_code                     highest code driven during training
idle_RATE_words_PARITY                   word clocks from en to the first error-free
                                         byte, after an odd or even RCK count
idle_RATE_en_to_gate_clocks_PARITY       clocks from en rising to the opening
deskew_RATE_word_boundary                WORD_BOUNDARY, beside the model's
                                         (deskew_RATE_word_boundary_model)
byte_CORNER_RATE_SKEWS_slips             trained slips, and the codes, boundary and
                                         bit errors of the same run
idle_RATE_wake_up_ns                     WAKE_CLOCKS in ns, beside the model's wake-up
                                         (idle_RATE_wake_up_model_ns)
isolated_read_capture_margin_ps_CORNER   nearest demux change to an RCK edge
characterise_cpu_minutes_CORNERS         CPU of the characterisation, its corners
                                         joined (tt_ss_ff)
=======================================  ===============================================

Each miss is printed as a ``miss:`` line with its case. A case that ends
without a record (a crash in the testbench, a cocotb time-out) counts as a
failure, and the bench then exits with 1. A characterisation or build that
fails, or a datasheet table that does not parse, also gives exit 1.

6. Running
----------

The bench runs alone with ``python3 -m lonar.logic``. ``--cases`` takes a
comma-separated list, ``--params`` takes a pickle of parameters in place of
the characterisation, and ``--report`` adds the event times of the idle
cases. ``--check`` prints ``logic: case NAME failed`` for every case that
failed or ended without a verdict and then exits with 1. Without it a
failed case is counted in ``failures`` and only a case without a verdict
gives exit 1. ``make idle`` runs the two idle cases with ``--report`` and
records its output in runs/idle.log.

Every Icarus process (the build and each test run) holds a core slot. The
cases are shared out among as many processes as the bench has workers
(LONAR_WORKERS, else its slots), the heaviest case first onto the lightest
process, as long as each process holds at least 10 s of cases and no less
than the heaviest one. With every case that is byte, zq_out_of_range and
timeout in one process and the other fourteen in another. A process runs in ``groupN`` under the run
folder, and its results and log are gathered into the run folder's
``results.jsonl`` and ``simulation.log``. A single process runs in the run
folder itself.

The planted fault of ``tests/faults/zq_last_bit.patch`` is caught by a
short run of its own, which characterises the ZQ table alone::

    python3 -m lonar.logic --cases zq,zq_from_idle,zq_out_of_range --check

7. Results
----------

The figures below are from the logic bench in the run of ``bash .ci/run``
on a clean clone of 412caae (``runs/ci_run_412caae.log``). The runs on
7a4ffac (``runs/ci_run_7a4ffac.log``) and 44daacd (``runs/ci_run_44daacd.log``,
every figure in ``runs/signoff_ci.log``) gave the same figures, except the
5 Gb/s deskew offsets, which moved by at most 0.02 ps (worst 2.87 ps), and,
on 44daacd, one trained code on two pins of the 5 Gb/s byte cases with the
pins spread over 30 ps at tt and ff. It took 14.0 CPU minutes on 7a4ffac
and 13.1 on 44daacd, most of them the model's characterisation, with every
core of the machine busy. The reset bench took 0.01 CPU minutes and found no
output bit X or Z. The architecture's aim of 10 CPU minutes for the two
benches is not met, because of the characterisation, and is listed as
``logic_bench_cpu`` after three attempts. The results are given in the
following table.

================  ======  ========================================================
Case              Result  Figures
================  ======  ========================================================
registers         pass    63 registers, no difference between table and RTL
zq                pass    code 14 against the model's 14, status ok, 4389 clocks
zq_from_idle      pass    code 14, first comparison 6.56 us after en, tap 0.02 mV
                          from its settled value
zq_out_of_range   pass    20 Ohm: code 31, status high; 80 Ohm: code 0, status
                          low; trainings end zq_high and zq_low with no read
zq_during_reads   pass    184 reads during each search, none dropped; term_code
                          moves from 14 to 20 after the 36 Ohm search and stays
                          at 20 after the 20 Ohm one; with MODE[4] fe_term takes
                          16 and the search finds 14
timeout           pass    gate_timeout with no strobe and with no read
gate_postamble    pass    every training ok, 23 and 24 rck edges in its reads
code_change       pass    code applied 9 clocks after the gate shut
mode_change       pass    results at codes 0 to 127, 128 of them, training ok
deskew_10g        pass    worst rising-sampler instant 1.50 ps from the eye's
                          middle, 8 whole windows, highest code 127, word
                          boundary 3 as the model's instants give
deskew_5g         pass    worst instant 2.88 ps from the eye's middle, no whole
                          window, word boundary 3
prbs              pass    0 errors, then 1 for the flipped bit
idle_10g          pass    gate opened 16 clocks after en, first error-free byte
                          24 word clocks after en for both RCK counts, wake-up
                          25.6 ns against the model's 1.6 ns
idle_5g           pass    the same opening, 14 word clocks
isolated_read     pass    the byte sent delivered at its place at tt, ss and ff,
                          capture margin 249.7, 258.1 and 316.1 ps
byte              pass    twelve trainings ok, word boundary 3 in each as the
                          model's instants give, no bit error in any byte
================  ======  ========================================================

Since then the sweep ends at the first code at which every pin has a whole
window (R5-5). The cases that it touches were run with the new case
sweep_end (``runs/logic_sweep_end.log``), and all passed. The 10 Gb/s
sweep ended at code 121 at tt (deskew_10g), and at code 85 at ss
(sweep_end), where the reach code of the model's delay table is 102 and
the read after training had no bit error. The early end at tt came after
the code of 60 at which mode_change writes the mode, but it would hide a
limit read live, so that case now holds a limit of 100 and expects the
sweep to end there with no_window. With the fault of RL-5 put back it
failed, ending at code 121 with status ok (the same record). At 5 Gb/s no pin has a whole
window, so the sweep still ran to code 127 (deskew_5g). Against the CI run on 44daacd
(``runs/signoff_ci.log``), the byte case trained the same codes at ss and
ff and at 5 Gb/s, and at tt at
10 Gb/s one pin took the whole window a UI below the one it took before
(pin 4 from code 97 to 33 with the model's skews, pin 2 from 96 to 31 with
the pins spread), with its slip one bit later. Every byte was still
delivered whole at its reference place. sweep_end took 1.4 s in Icarus.

The bench was then changed to characterise only the fields that its cases
read (section 4) and to run its cases in Icarus processes side by side
(section 6). Run by hand with every case on two cores (``taskset -c 4,5``,
``LONAR_WORKERS=2``) beside the version before it (a4f6aff), on the same
cores at the same time, it gave every figure of the table above again, with parameters
equal bit for bit at tt, ss and ff. It took 12.31 CPU minutes against
12.71, the characterisation 10.69 against 11.09, which lies within the
spread of these decks from run to run, because the same decks ran less
five ZQ node decks. The cases took 51 s of wall time in two processes
(byte beside the other fifteen) against 95 s in one. Every remaining deck
gives a field that a case reads, so the aim of 10 CPU minutes is still not
met (Logic bench CPU time, note, sections 2 and 5).

With the deck settings of section 4 the decks took 767 s of CPU against
810 s for their defaults, the two run side by side on the same two cores,
and the whole bench 14.71 CPU minutes against 15.58. Run alone on a busier
machine the bench took 14.21 CPU minutes and 7.1 minutes of wall time. The
sixteen cases passed, no field that a case reads moved by more than
0.016 ps, and the printed figures moved only in the 5 Gb/s deskew offsets,
by 0.02 ps at most. The settings take about 5% off the decks, so the aim
of 10 CPU minutes is still not met (Logic bench CPU time, note, sections 7
and 8). ``make logic_faults`` then characterised its parameters anew by the
byte case alone, equal bit for bit to those of the run alone, and gave the
same result as before.

deskew_5g first failed with every pin 8.2 to 10.2 ps early, on a
HALF_WINDOW_5G reset of 42 codes that assumed a 0.85 UI window
(doc/notes/logic_half_window_5g.rst). The reset is now half of the model's
5 Gb/s eye at tt over the line's mean step. A count of codes cannot follow
the line's step over the corners, so the controller writes it for its
corner.

With the planted fault of ``tests/faults/zq_last_bit.patch`` (same CI run)
the search finds code 13 against the model's 14, and zq, zq_from_idle,
zq_out_of_range and zq_during_reads fail, so logic_bench fails as it must.
The short run of section 6, by hand on two cores on copies of the tree,
passed on the clean copy and exited with 1 on the patched one, with
``logic: case zq failed`` and the same line for zq_from_idle and
zq_out_of_range, each in 0.12 CPU minutes and about 5 s of wall time.
``make logic_faults`` puts each of the six repaired logic faults back into
a copy of the tree, and the case written for each fails on it, except that
the byte fault is caught by ``tests/lonar_byte_tb.sv`` alone, because the
model's first bits fall in one word at every corner, rate and skew set
(``runs/logic_faults.log``). Run again after the change above, with its
parameters characterised anew by the byte case alone, it gave the same
result, and those parameters were equal bit for bit to the ones before.

The back_to_back case was added with the gate's shut between reads (logic
datasheet, section 6). In the logic bench run with every case on dc92199
(``runs/logic_bench.log``, outside CI) all seventeen cases passed, and
every figure that the run on 44daacd printed came out equal. At 10 and
5 Gb/s each of the ten reads inside the hold found the gate open, saw it
shut for one clock with rst_div high, and delivered all four of its bytes
whole at WORD_BOUNDARY. Eight reads had the least static strobe of 3.8 ns
before them, with rd_gate rising between 0.15 and 1.56 ns after a clk
rise, and two had 4.6 and 6.2 ns. The run took 13.8 CPU minutes, 11.95 of
them in the characterisation on a machine shared with other runs. On the
same parameters, with every case in one Icarus process
(``runs/logic_one_process.log``), the seventeen cases passed again and
back_to_back took 7.1 s of the 102 s, the figure that the bench's table of
case weights holds. With the shut taken out
(``tests/faults/logic_gate_restart.patch``) the gate stayed open through
every read, so no read inside the hold got an opening, and the case failed
at both rates with every byte of those reads missing
(``runs/logic_faults.log``). The parameters of that run were those of the
recorded logic bench run, copied into its folder ahead of it, since the
byte case characterises the same fields.

8. Training at a corner
-----------------------

``python3 -m lonar.train`` (``make train``) characterises the model at one
corner as the lane bench does, whole with the delay table, and runs the
testbench's train case on lonar_top: one training at the given rate, the
controller answering every rd_req. At 5 Gb/s the testbench first writes
HALF_WINDOW_5G as a controller must for its corner, half of the model's
5 Gb/s eye over the line's mean step. The run prints the ZQ code, the
status and every pin's code, slip, window edges, first data bit in the
model's framing and rising-sampler offset from its eye's middle, and draws
the centring trace (errors against code for each pin, with the centres and
the sweep limit). ``SKEW=30`` spreads the pins' skews evenly over +-30 ps
in place of the model's own. The case fails when a pin's first data bit, at
16 (WORD_BOUNDARY - 3) + slip, differs from the one that the model's
framing gives. The lane bench runs the same case at its own corner and
takes its codes, slip and word boundary from it.

The following table gives the recorded runs, each in ``runs/`` under the
name given. The offset is the worst of the eight pins. These runs were made
on the delay line before it was sized for doubled wires and on the RTL
before the byte alignment, which took each slip modulo 16. The byte case of
the logic bench trains the current RTL at every corner and both rates.

====================  ======  ==========  ======  ===  =====================  =========
Run                   Corner  Rate        Skews   ZQ   Codes, pins 0 to 7     Offset
====================  ======  ==========  ======  ===  =====================  =========
train_tt_10g          tt      10 Gb/s     model   14   68 31 69 26 73 68      1.98 ps
                                                       28 68
train_ss_10g          ss      10 Gb/s     model   27   36 46 37 42 40 36      2.28 ps
                                                       44 74
train_ss_10g_skew30   ss      10 Gb/s     +-30    27   30 73 37 40 44 47      2.51 ps
                                                       51 54
train_ff_5g_skew30    ff      5 Gb/s      +-30    4    124 4 9 14 20 25 30    2.72 ps
                                                       36
====================  ======  ==========  ======  ===  =====================  =========

Every training ended ok, and every pin's slip is the one that the model's
framing gives. A pin whose sampling instant lies a whole UI later than
its neighbours' takes a slip one lower (pin 7 at ss takes 15 where the
others take 0). At ff and 5 Gb/s the pass window leaves a run at each end
of the 205 ps sweep, and every centre comes from one edge and 59
codes of half window. The trace of the ss run at 10 Gb/s is in
``doc/plots/train_ss_10g.png``. The centres were checked against the
model's eyes only. The transistor code sweep that would place each centre
against a transistor eye is not run.
