.. ===========================================================================
.. logic.rst    Receive logic datasheet: training, idle, registers
.. ===========================================================================

Receive logic
=============

1. Design
---------

The logic frames the demux outputs into words, aligns the eight pins into
one byte, moves the words to the controller clock, checks them against
PRBS7, calibrates the termination and trains the per-pin delay codes and
bit slips. It is synthesisable SystemVerilog in
``rtl/``, one module a file, with ``lonar_top`` as its top.

Three clocks are used. The reference clock rck (strobe/4, 1.25 GHz at
10 Gb/s and 625 MHz at 5 Gb/s) runs only while the preamble gate is open
and carries the eight gearboxes. The word clock is rck divided by 2 in one
flop shared by the byte, and it clocks the write side of the byte's FIFO
(625 MHz at 10 Gb/s, 312.5 MHz at 5 Gb/s). It is taken at the output of
the buffer cell word_clock_driver in lonar_top, where the flow declares
it as a clock generated from rck. The free-running controller clock clk
(625 MHz) carries everything else, so the time-outs count while the strobe
is absent.

rst_n is an asynchronous active-low reset. It is asserted at once and
released through a two-flop synchroniser on clk, so every flip-flop leaves
reset on the second clk rise after rst_n rises, and a register write is
taken from the third clk rise on. rst_div comes
from the preamble gate's RST_DIV and is high while the gate is shut. It
resets the word-clock flop and the capture, history and word registers of
every gearbox asynchronously. Its release always falls in a quiet rck,
because rck runs only after the gate opens, and the analog dividers are
released by the same RST_DIV. The framing after every opening is therefore
the same. The FIFO write pointer is reset by rst_n only, so a gate closing
never moves it.

The following table lists the modules.

================  =========================================================
Module            Function
================  =========================================================
lonar_gearbox     8 bits at rck to a 16-bit word, bit slip 0 to 31
lonar_fifo        eight-byte FIFO of 128-bit entries, Gray pointers, word
                  clock to clk
lonar_prbs        PRBS7 checker and first-bit position of one pin
lonar_byte        word boundary and slips of the byte, one pin a clock
lonar_zq          ZQ settle wait, 5-bit binary search, result register
lonar_deskew      window tracking over the code sweep and the centre rule
lonar_train       training sequencer, a time-out and status for each step
lonar_idle        rate, idle entry and exit, gate opening and hold
lonar_regs        register block on clk
lonar_top         eight pins of the above, the word-clock flop and its
                  driver, code and termination update with the gate shut
================  =========================================================

2. Ports
--------

The ports of ``lonar_top`` are given in the following table. Every output
is driven straight from a flip-flop, including reg_rdata, whose data follow
one clock after reg_addr. No gate lies between a flip-flop and an output or
a clock pin except the buffer word_clock_driver, which drives the word
clock from the word-clock flop.

=============  =========  ===========  =================================================
Port           Direction  Width        Function
=============  =========  ===========  =================================================
clk            in         1            controller clock, 625 MHz
rst_n          in         1            asynchronous reset, active low
rck            in         1            reference clock from the reference divider
rst_div        in         1            RST_DIV of the preamble gate, high while shut
qr             in         [7:0][3:0]   rising sampler's demux Q[3:0] per pin
qf             in         [7:0][3:0]   falling sampler's demux Q[3:0] per pin
zq_out         in         1            ZQ comparator OUT (asynchronous)
en             out        1            EN of the front end, vref_replica and strobe_amp
gate_en        out        1            GATE_EN of the preamble gate
zq_en          out        1            ZQ_EN of zq_replica
zq_ck          out        1            ZQ_CK of zq_comparator
zq_code        out        5            ZQ[4:0] of zq_replica, the code on trial
term_code      out        5            TERM[4:0] of fe_term (DQ and both strobe legs)
delay_code     out        [7:0][6:0]   CODE[6:0] of each pin's delay line
rd_gate        in         1            controller's read window
rd_req         out        1            one-clock request for one training read
reg_addr       in         6            register address
reg_wdata      in         16           write data
reg_write      in         1            write strobe, taken at the rising clk edge
reg_rdata      out        16           the register at reg_addr, one clock later
rd_data        out        [7:0][15:0]  word per pin, bit 0 earliest
rd_valid       out        1            rd_data holds a new byte, one clock
train_busy     out        1            training is running
train_done     out        1            training has ended, until the next start
train_status   out        4            result of the last training (section 7)
idle_state     out        1            high while en is low
=============  =========  ===========  =================================================

3. Registers
------------

Every register is 16 bits wide and is written at the rising clk edge when
reg_write is high. A read is registered. The rising clk edge that samples
reg_addr loads reg_rdata with that register, so the read data follow one
clock after the address. Unlisted addresses read 0 and ignore writes. The
access types are RW (read and write), RO (read only), W1C (a bit is cleared
by writing 1) and W1S (a bit written 1 gives a one-clock pulse and reads
0). Clock counts are controller clocks. The registers are given in the
following table, and per-pin registers hold pin p at the base address plus
p.

=========  ================  ======  ======  ===============================================
Address    Name              Access  Reset   Function
=========  ================  ======  ======  ===============================================
0x00       COMMAND           W1S     0x0000  [0] start training, [1] start ZQ alone,
                                             [2] clear every error count
0x01       MODE              RW      0x0002  [0] 5 Gb/s rate, [1] idle request,
                                             [2] PRBS check enable, [3] delay override,
                                             [4] ZQ override
0x02       STATUS            RO      0x0400  [0] train_busy, [1] train_done,
                                             [5:2] train_status, [6] ZQ busy,
                                             [7] ZQ done, [9:8] ZQ status,
                                             [10] idle_state, [11] en, [12] gate_en,
                                             [13] code change pending
0x03       EVENT             W1C     0x0000  [0] training ended, [1] ZQ search ended,
                                             [2] idle entered, [3] wake-up ended
0x04       ZQ_CODE           RO      0x1010  [4:0] result of the last search that
                                             ended ok, [12:8] term_code as driven
0x05       ZQ_OVERRIDE       RW      0x0010  [4:0] term_code while MODE[4] is set
0x06       ZQ_SETTLE         RW      0x1000  clocks from ZQ_EN to the first comparison
0x07       ZQ_STEP           RW      0x0040  [7:0] clocks after each code step
0x08       WAKE_CLOCKS       RW      0x0010  clocks from en rising to the first opening
0x09       GATE_SHUT_CLOCKS  RW      0x0008  clocks the gate stays shut before a code
                                             or slip change
0x0A       GATE_HOLD_10G     RW      0x0006  clocks gate_en stays high after rd_gate
                                             falls, 10 Gb/s
0x0B       GATE_HOLD_5G      RW      0x0009  the same, 5 Gb/s
0x0C       TIMEOUT_ZQ        RW      0x3000  clocks from ZQ start to its end
0x0D       TIMEOUT_GATE      RW      0x0100  clocks from rd_req to the first rck edge
0x0E       TIMEOUT_CENTRE    RW      0x0200  clocks from rd_req to the end of one
                                             centring read
0x0F       TIMEOUT_ALIGN     RW      0x0200  the same for the alignment read
0x10       SWEEP_LIMIT_10G   RW      0x007F  [6:0] sweep limit, 10 Gb/s
0x11       SWEEP_LIMIT_5G    RW      0x007F  [6:0] sweep limit, 5 Gb/s
0x12       HALF_WINDOW_5G    RW      0x003E  [6:0] half window in codes, 5 Gb/s
0x13       BURST_WORDS       RW      0x0008  [7:0] words per pin in a training read,
                                             at least 4
0x14       TRAIN_PIN_FAIL    RO      0x0000  [7:0] pins with no window,
                                             [15:8] pins with no first bit found
0x15       LOCK              RO      0x0000  [7:0] checker locked, [15:8] checker
                                             has compared its words
0x16       WORD_BOUNDARY     RO      0x0000  [5:0] trained word boundary of the byte
0x18-0x1F  DELAY_CODE        RO      0x0000  [6:0] delay_code as driven, [12:8] slip
                                             as applied
0x20-0x27  PIN_TRAINED       RO      0x0000  [6:0] trained code, [12:8] trained slip
0x28-0x2F  PIN_OVERRIDE      RW      0x0000  [6:0] code and [12:8] slip while MODE[3]
                                             is set
0x30-0x37  WINDOW            RO      0x0000  [6:0] first passing code, [14:8] last
                                             passing code, [15] window is whole
0x38-0x3F  ERROR_COUNT       RO      0x0000  saturating bit-error count
=========  ================  ======  ======  ===============================================

Both sweep limits reset to code 127, the end of the line. A sweep ends
earlier, at the first code at which every pin has a whole window (section
6), so at 10 Gb/s it never passes the reach code of the delay line's
datasheet, the first code two UI above code 0. The line's range is 252 ps
at ss and 292 ps there with doubled wires, and a fixed last code of 127
then brought the rising rck edge within 42.5 ps of a QF transition, against
the 60 ps of the architecture's capture rule. On the model at ss the
10 Gb/s sweep ends at code 85, with the reach code at 102 (logic case
sweep_end, ``runs/logic_sweep_end.log``). At ff the range of 156 ps falls
short of two UI, and the sweep may run to code 127. A training that finds
no whole window on some pin sweeps to the limit and ends with no_window,
so its codes are never used. HALF_WINDOW_5G serves only when a pin's sweep
holds no whole window, which is the rule at 5 Gb/s, because the pass window
of about 190 ps is wider than most of the line's range. Its reset of 62
codes is half of the model's 5 Gb/s eye at tt (0.955 UI, the mean of the
eight pins in the logic bench's characterisation) over the delay line's
mean step at tt (194.9 ps over 127 codes). A first reset of 42 codes, from
an assumed 0.85 UI window, trained every pin 8 to 10 ps early in the logic
bench's deskew_5g case. The controller writes the value for its corner from
the delay line's datasheet, since the step grows by 30% at ss and falls by
20% at ff.

4. Gearbox framing and the byte
-------------------------------

Every rising rck edge captures both demux nibbles of a pin and orders the
eight bits in time as QR.Q0, QF.Q0, QR.Q1, QF.Q1, QR.Q2, QF.Q2, QR.Q3,
QF.Q3, with QR.Q0 the earliest. The last six captures (48 bits) are kept,
earliest bit in bit 0, the latest in a capture register and the five before
it in a history register. Every rising rck edge also loads the pin's word
register with the 16 bits that start slip bits into the oldest of the six
captures held before that edge, so the word loaded at rise n is taken from
the captures of rises n - 6 to n - 1.

The word-clock flop toggles on every falling rck edge and is cleared by
rst_div, and word_clock_driver buffers it, so the word clock is low while
the gate is shut and rises at the fall after every odd rck rise. Each
word-clock edge thus lies half an rck period after the rise that loaded the
word registers, and on each rising word-clock edge the FIFO takes the eight
word registers. Counting rck rises from the gate opening as 1, 2 and so on,
and bits from the first bit of capture 1 as 0, the word written after rise
2k + 1 (word k) holds bits 16(k - 3) + slip onwards. The first three words
after an opening therefore hold reset zeros at slip 0, an opening of n rck
rises writes (n + 1) / 2 words rounded down, and an opening with an odd
number of rck rises ends with a word written after its last rise.

A read is a byte. The eight pins' words enter one 128-bit FIFO entry on
one word-clock edge and leave it together, so word k of every pin reaches
clk in the same cycle whatever the skew of the routed clocks. The FIFO has
Gray pointers and two-flop synchronisers, and rd_valid marks each byte as
it leaves. It holds eight bytes. At 10 Gb/s the word clock runs at clk's
rate, and the writer counts as occupied both the three or so bytes really
held and the two to three bytes that the read pointer's synchroniser has
not yet returned, so four entries would read full and drop bytes.

The alignment works in whole bit positions across the byte. Skew of up to
30 ps and the strobe's 90-degree placement can put one pin's first data bit
at the end of a word while the others find theirs at the start of the next,
so a slip taken modulo 16 would deliver that pin one word ahead of the
rest. During alignment every slip is 0, and each pin's finder reports the
position of its first data bit as 16 times its word number plus its bit.
The byte's word boundary is the word before the latest pin's word, and
every pin's slip is its position less 16 times the boundary. The latest
pin thus takes a slip of 16 to 31, and the byte leaves as early as the
history allows. Word j of the burst is then word boundary + j of every pin.
A pin whose position lies below the boundary, which needs the pins' first
bits more than one word apart, ends training with byte_spread. The boundary
reads in WORD_BOUNDARY.

The boundary and slips do not fit one controller clock, so lonar_byte takes
one pin a clock, first for the latest position and then for the slips,
while the finders hold their positions. It signals done 18 clocks after its
start, and the training status and the trained registers are loaded only
from its registers.

The slips, the delay codes and the termination code reach the rck domain
and the analog slice without a synchroniser. They change only while the
gate has been shut for GATE_SHUT_CLOCKS, so rck is stopped whenever they
move. The flow bounds these crossings to one rck period and checks no hold
on them (section 11).

5. Reads and the gate
---------------------

gate_en rises on the first clk edge that samples a rising rd_gate, provided
the lane is awake and no code or slip change is pending. A pending
termination code does not hold a read off (section 8). gate_en reaches its
port at most 500 ps after the clk edge that sets it (the flow's bound,
section 11), and the preamble gate needs it 100 ps ahead of the strobe. rd_gate
must therefore rise at least one clock period plus 600 ps (2.2 ns) before
the first rising strobe edge, inside the static part of the preamble. A read whose rd_gate
is already high when the wake-up ends is not opened. gate_en stays high
while rd_gate is high and falls on the GATE_HOLD_10G-th (or GATE_HOLD_5G-th)
clock edge that samples rd_gate low. The resets of 6 and 9 clocks cover the
postamble of 24 strobe periods (4 clocks at 10 Gb/s, 7 at 5 Gb/s) and two
clocks for the last word to enter the FIFO. A new rd_gate during the hold
shuts the gate for one clock before it opens again (section 6).

The PRBS checker of every pin re-arms on each rising rd_gate. It takes a
seed from every received word until the next word matches the seed's
prediction exactly, and a seed of zeros is refused so that the static-low
DQ outside a burst never locks it. After lock its own generator runs free,
so a flipped bit is counted once. It then compares BURST_WORDS - 3 words,
the number that lie wholly inside a burst of BURST_WORDS words whatever the
slip, and stops. A word's bit errors reach its count one clock after the
word, and the error counts saturate at 0xFFFF. In mission use the
checker runs while MODE[2] is set, on reads that carry the training pattern.

6. Reads back to back
---------------------

A read whose rd_gate rises while the gate is still open from the read
before must not run on that read's dividers and gearboxes. They would keep
counting through the static strobe between the reads, and the new read's
first bit would land off the trained slip. The clk edge that samples such
a rising rd_gate therefore drops gate_en, and the next edge raises it
again, so the gate is shut for exactly one clock. In a static strobe
RST_DIV rises about 0.46 ns (tt) after gate_en falls (preamble gate
datasheet, section 3), so the dividers, the word-clock flop and every
gearbox are reset inside that clock, and the read is framed as after any
other opening. Whether the gate opens again is decided on the edge that shuts
it, by the rule of section 5, so a read that finds a code change pending
or the lane entering idle is not opened.

The shut must lie in the static strobe, after the last edge of the read
before, and the reopened gate_en must still reach the gate 100 ps ahead of
the first rising strobe edge. rd_gate of a read inside the hold must
therefore rise no earlier than the last strobe edge of the read before, and
at least two clock periods plus 600 ps (3.8 ns) before its own first
rising strobe edge. Two reads then need at least 3.8 ns of static strobe
between them. The least spacing of two reads is given in the following
table, from the end of the last data bit of one read.

===================================================  ========  ========
Item                                                 10 Gb/s   5 Gb/s
===================================================  ========  ========
Postamble, 24 strobe periods                         4.8 ns    9.6 ns
Static strobe between the reads, least               3.8 ns    3.8 ns
rd_gate rise to the first rising strobe edge, least  3.8 ns    3.8 ns
Next read's first rising strobe edge, least          8.6 ns    13.4 ns
Next read's first data bit, least                    9.0 ns    14.2 ns
===================================================  ========  ========

A read whose rd_gate rises after the hold has ended opens from a shut gate
and needs only the lead of section 5. The hold ends GATE_HOLD_10G or
GATE_HOLD_5G clocks after rd_gate falls, so such a read always lies
further from the one before. A controller can give every read the longer
lead, since an opening from a shut gate only comes earlier in the static
strobe. The logic bench's back_to_back case places reads at this least
spacing and later inside the hold at both rates (logic bench datasheet,
section 3).

7. Training
-----------

A write of COMMAND[0] starts training. It raises en at once whatever
MODE[1] says, and runs the following steps. The rate and its sweep limit
are taken when training starts and held until it ends, so a write of MODE
or of a sweep limit during training takes effect only afterwards. Every step that reads asks for
one training read with a one-clock rd_req. The controller answers it with
the training pattern, BURST_WORDS words per pin of PRBS7 from each pin's
seed, whose first data bit is the first bit the generator produces.

1. ZQ. lonar_zq is started and its end awaited. Its status ends training
   when the node lies out of range.
2. Gate check. One read must bring an rck edge. Since rck runs at the
   controller clock's rate at 5 Gb/s and at twice it at 10 Gb/s, a toggle
   would alias to a constant. The first rck edge after the opening instead
   sets a level, which rst_div clears when the gate shuts. The level is
   synchronised to clk and collected through the read and its drain, and
   the step is judged once the read has drained.
3. Centring and deskew. For every code from 0 upwards, all eight delay
   codes are set with the gate shut, the checkers are cleared, one read is
   made, and a pin passes when its checker locked, compared all its words
   and counted no error. The sweep ends at the first code at which every
   pin has a whole window, a run of passing codes with a failing code on
   both sides, or at the sweep limit of the rate (ending at or above it),
   whichever comes first. Each pin keeps its widest whole window. At 10 Gb/s the
   centre is the middle of that window, rounded down. At 5 Gb/s the same
   rule applies when a whole window exists. Otherwise the centre is
   HALF_WINDOW_5G codes above a lower edge, or that many codes below an
   upper edge where no lower edge gives a centre inside the sweep. At ff
   the 5 Gb/s window is wider than the line's range, so when neither
   centre falls inside the sweep the end code of the longer run is taken,
   and a sweep that passes at every code takes its middle. The controller
   writes HALF_WINDOW_5G for its corner, because the line's step changes
   with the corner. lonar_deskew registers its centres and window edges,
   so they follow each result one clock late, and training reads them two
   clocks after the end of the sweep.
4. Alignment. At the centre codes with every slip at 0, one read is made.
   For each pin the first place at which the pattern's first word appears
   gives the position of its first data bit. A pin without one ends
   training with no_first_bit once the read has drained. Otherwise
   lonar_byte is started, and the byte is judged when it is done
   (section 4).
5. Done. The centres, slips and word boundary become the trained values,
   and they are applied once the gate has been shut for GATE_SHUT_CLOCKS.

Each step that reads is timed from the moment it is ready to ask for a read
to the end of that read's drain, eight clocks after the gate shuts. The 18
clocks of lonar_byte after the alignment read are not timed. The status
codes are given in the following table. A failed training leaves the
earlier trained values in place.

======  =================  ====================================================
Status  Name               Condition
======  =================  ====================================================
0       ok                 every step passed
1       zq_low             the node lies below the tap at code 0
2       zq_high            the node lies above the tap at code 31
3       zq_timeout         no ZQ result within TIMEOUT_ZQ
4       gate_timeout       no rck edge within TIMEOUT_GATE, or the read
                           drained without one
5       centre_timeout     a centring read did not end within TIMEOUT_CENTRE
6       no_window          a pin has no usable window (TRAIN_PIN_FAIL[7:0])
7       align_timeout      the alignment read did not end within TIMEOUT_ALIGN
8       no_first_bit       a pin never showed the pattern's first word
                           (TRAIN_PIN_FAIL[15:8])
9       byte_spread        the pins' first bits do not fit in the two words
                           from the byte's boundary
======  =================  ====================================================

A ZQ search that times out is not stopped, and zq_en stays high until it
ends.

8. Termination code
-------------------

The search runs on zq_replica alone. lonar_zq drives zq_code through its
trial codes (16, then one bit at a time) and leaves it on its last trial.
When a search ends ok its result loads a result register, which reads in
ZQ_CODE[4:0] and is 16 after reset. A search that ends out of range or
times out leaves the register as it was and says so in its status.
term_code drives fe_term on the DQ pin and both strobe legs. It takes the
result register, or ZQ_OVERRIDE while MODE[4] is set, and changes only
once the gate has been shut for GATE_SHUT_CLOCKS with rd_gate low. A new
code never holds a read off, so a search during reads drops none of them,
and it is taken in the next gap between reads. The override reaches
fe_term alone, so a search still runs on the replica while MODE[4] is set.

9. Idle
-------

The logic leaves reset in idle, with en and gate_en low and MODE[1] set.
Clearing MODE[1], a training start or a ZQ start raises en with the gate
shut, and the lane is awake WAKE_CLOCKS clocks later. The first opening can
come on the WAKE_CLOCKS-th clk edge after the one that raised en, for an
rd_gate that rises in the clock before it. A read whose rd_gate rises
earlier is not opened. The reset of 16 clocks (25.6 ns) covers the model's
wake-up time, which is at most 2.03 ns at ss. Setting MODE[1] while awake
enters idle. An open gate is left to close after its hold, and en falls
once the gate has been shut for GATE_SHUT_CLOCKS. Codes, slips and the ZQ
code are kept in idle. idle_state is high while en is low.

10. Verification and synthesis
------------------------------

``tests/lonar_top_tb.sv`` drives lonar_top in Icarus Verilog around a
behavioural lane. Each pin's first data bit lands at its own offset (20 to
41 stream bits, two words), each pin passes only inside its own code window,
and the ZQ comparator answers from a fixed target code. It checks the ZQ
and termination codes, every pin's trained code, window edges and slip, the
word boundary, the sweep's end at the failing code after the last whole
window, the words of a read at the trained codes, one flipped bit counted
once, the gate hold, a second read started two clocks after rd_gate falls
(the gate shut for one clock, both reads delivered whole), idle entry and
exit, the ZQ high status with the termination kept, the gate time-out, a
sweep limit one code below that end (no_window, with pin 7 failing), the
no-window status of a pin that never passes with the sweep run to code 127,
and that no code moves while the gate is open or within eight clocks of its
closing. It ran with no failure in 30 CPU seconds::

    iverilog -g2012 -I tests -o top_tb.vvp rtl/*.sv tests/lonar_top_tb.sv
    vvp -n top_tb.vvp

``tests/lonar_byte_tb.sv`` drives the pins' first data bits at 15, 16, 17
and 31 stream bits, and in a second set one word apart, trains at 10 and
5 Gb/s and compares every byte of a read at the place that the byte rule
of section 4 gives. A third set, with two pins more than one word apart,
must end with byte_spread and leave the trained values as they were. It
ran with no failure in 3 CPU seconds.

``tests/lonar_fifo_tb.sv`` drives the byte path of lonar_top alone, rck,
rst_div and the demux nibbles, with every word numbered by its pin, its
opening and its place. rck runs at 1.25 GHz against clk at sixteen phases
over one clk period and at 625 MHz at eight phases, in openings of an even
and an odd number of rck rises. Every byte read must be the next one
written, whole, with none lost or doubled. It ran with no failure in 2 CPU
seconds. These three testbenches run under tests/test_rtl.py.

The reset test, ``python3 -m lonar.reset``, holds rst_n low with clk
running and rck stopped, releases it, steps reg_addr over all 64 addresses
with reg_rdata sampled before and after the clock that loads it, runs 16
more clocks, and counts every output bit of lonar_top that is ever unknown.
It printed ``unknown_outputs = 0``.

``scripts/synth_check.sh`` reads every file of ``rtl/`` with read_slang
and SYNTHESIS defined, so that word_clock_driver is the kit's
BUFx4_ASAP7_75t_R. It synthesises lonar_top flat, asserts that no latch
and no undriven or multiply driven net remains and that word_clock_driver
is present, and maps it with dfflibmap and abc onto the slow-corner RVT
Liberty of the flow's ASAP7 platform, keeping out the cells that the flow
does not use (scan, clock-gating and the xp drive strengths). The command
``bash scripts/synth_check.sh`` printed ``lonar_top cells = 21045``, of
which 2,694 are flip-flops with reset (DFFASRHQNx1) and 1,024 are the FIFO
storage (DFFHQx4). It exits non-zero on any failure of Yosys or a missing
Liberty file. Timing is not judged here but in the flow bench.

The check also synthesises the design once with its hierarchy kept and
prints the cells of each module, given in the following table. Optimisation
across module boundaries is lost in that pass, so its total lies above the
flat count.

================  =========  =====
Module            Instances  Cells
================  =========  =====
lonar_top         1          1447
lonar_regs        1          2006
lonar_zq          1          272
lonar_idle        1          397
lonar_train       1          436
lonar_deskew      1          4158
lonar_byte        1          403
lonar_fifo        1          4906
lonar_gearbox     8          3952
lonar_prbs        8          4685
total                        22662
================  =========  =====

The gearbox captures, histories and word registers with their 32-way slip
selection and the FIFO's storage and read selection account for most of the
flip-flops and selection logic.

11. Clocks, constraints and the flow
------------------------------------

The logic is built by the stock OpenROAD flow of the ASAP7 platform
(``flow/run.sh``, settings in ``flow/config.mk``), synthesised at the slow
corner and placed, repaired and routed for the slow and fast Liberty
together. The constraints are in ``flow/lonar_top.sdc``, in ps and fF. The
following table gives the clocks.

============  ==========  ===========================================  ======================================
Clock         Period      Source                                       Domain
============  ==========  ===========================================  ======================================
clk           1600 ps     port clk                                     controller side, training, registers
rck           800 ps      port rck                                     gearbox capture and word registers
word_clock    1600 ps     rck / 2 on its falling edges, at             FIFO write side
                          word_clock_driver/Y
zq_clock      3200 ps     clk / 2 at port zq_ck                        ZQ comparator, answer on zq_out
============  ==========  ===========================================  ======================================

Every timing figure carries a 5% derate, early and late, on cells and nets,
with 20 ps of setup and 10 ps of hold uncertainty. The port constraints and
the reasons for them are given in the following table.

====================  ============================================  =============================================
Ports                 Constraint                                    Reason
====================  ============================================  =============================================
qr, qf                input from rck, 696 ps latest, 104 ps         latest QF change after an rck rise at code
                      earliest                                      127, ss, and the nearest change to a rise
                                                                    over all corners, from the delay bench
rst_div               input from rck at 734 ps, recovery and        RST_DIV falls 66 ps before the first rck
                      removal timed; to the gearbox history and     rise at ss with the minimum gate lead, with
                      word flops and the falling-edge word-clock    rck stopped before it; history and word
                      flop one rck period later                     load zeros at the first rise either way
rst_n                 one clock, no removal check                   asynchronous, into the reset synchroniser
rd_gate, reg_*        320 ps from the mean clk arrival at the       the controller shares this clock tree
                      registers, outputs likewise
gate_en               at the port within 500 ps of the clk edge     the rd_gate leads of sections 5 and 6
                                                                    count it
en, zq_en, codes      320 ps                                        static while used
zq_out                320 ps from zq_clock                          into a two-flop synchroniser
clk to rck and        one rck period, no hold check                 Gray pointers, the rck level and static
word_clock, both                                                    slips and codes only
ways
====================  ============================================  =============================================

No path is declared false outright. RST_DIV is timed against rck with its
real quiet time, and its recovery and removal at the gearbox flops appear
in the flow's report of named paths, with the path from clk to gate_en and
the demux inputs at both corners (``reports/.../6_named_paths.rpt`` of the
flow run).

The flow's own synthesis (the flow's Yosys script at the slow corner) gives
23,738 cells, since it keeps the kit's tie cells and buffers that the check
leaves out. The following table gives the routed figures of the flow bench
in the whole CI run on 44daacd (``runs/ci_run_44daacd.log``, every figure in
``runs/signoff_ci.log``), where it started with the sign-off run and routed
on four threads beside the other benches. Flow attempt 5 alone on 8 cores,
with detailed routing on 8 threads, gave the same slacks in 29.4 minutes
and 128.8 CPU minutes (``runs/flow_attempt_5.log``).

=================================  ========  =========
Figure                             Limit     Result
=================================  ========  =========
Setup slack, slow / fast (ps)      >= 0      8.28 / 8.63
Hold slack, slow / fast (ps)       >= 0      41.45 / 12.98
Route violations                   0         0
Derate, early and late (%)         5         5.00
Flow wall / CPU minutes                      26.8 / 71.4
=================================  ========  =========

In that run's report of named paths (``6_named_paths.rpt``), RST_DIV's
recovery is the worst setup path at both corners (8.3 ps slow, 8.6 ps
fast), its removal has 556 ps and 631 ps, clk to gate_en 29.4 ps and 254.1 ps, and the demux inputs 24.0
ps and 55.2 ps at least. The routed layout is drawn in
``doc/plots/layout.png`` by ``$PYTHON_EXE -m lonar.layout`` from that run's
GDS.
