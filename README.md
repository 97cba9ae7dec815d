# LONAR

LONAR is the read-data receive slice of an SoC memory controller in the style
of an LPDDR read path: eight single-ended DQ pins and a differential strobe
(DQS_t, DQS_c) at 10 Gb/s per pin, with a 5 Gb/s mode, on the ASAP7
predictive FinFET models at 0.7 V +-5% from -40 to 105 C. It is a pre-layout
design. Every block is a hand-written transistor netlist, and the receive
lane is judged by carrying PRBS7 through the channel on transistors.

What sets it apart is the first gain stage. The line is terminated by a
shunt-feedback CMOS inverter whose input resistance, RF/(1 + A1), is the
40 Ohm termination, so the pad needs no resistor to a rail and no separate
bias. The stage is built of legs under a 5-bit ZQ code and calibrated against
an external 40 Ohm resistor, and it self-biases at its trip point V_T, which a
replica of the same unit inverter supplies as the sampling reference. Each
leg's inverter gate sits at the middle of its RF slice, so the devices carry
the line current with under half the pad swing and stay in saturation, and
the small-signal Rin and the chords at both data levels lie within about 3%
of each other. The gain that follows the termination is in fe_gain.

The logic (`rtl/`, SystemVerilog) calibrates the termination, trains each
pin's delay code and bit slip on PRBS7 training reads, frames the words on
the reference clock RCK, aligns the eight pins to one word boundary and
hands the byte to the controller through a FIFO. It is closed around the
model in a self-checking cocotb bench on Icarus.

## 1. Block diagram

```
far end (bench)          channel                 receive slice (cells/rx_slice.sp)
PRBS -> tx_driver -> pad -> coupled RLGC -> pad -> fe_term -> fe_gain --+--> sampler (CK)  -> demux -> QR[3:0]
        neighbours drive two coupled traces,      ^ TERM[4:0]           +--> sampler (CKB) -> demux -> QF[3:0]
        each ended in its own fe_term + fe_gain   vref_replica -> VREF (both samplers)
clock -> tx_driver x2 -> pads -> coupled pair -> fe_term x2 -> fe_gain x2 -> strobe_amp (EN) -> preamble_gate -> GCK
        GCK -> delay_line (CODE[6:0]) -> CK, CKB -> divider (CK), divider (CKB) -> demux clocks
        GCK -> divider (reference) -> RCK to the logic
zq_replica (ZQ[4:0]) -> 40 Ohm to VDD (bench) -> zq_comparator <- tap between VREF and VDD -> lonar_zq (RTL search)

logic (rtl/lonar_top.sv), per pin:  QR[3:0], QF[3:0] -> lonar_gearbox (RCK, RST_DIV, slip 0-31) -> lonar_fifo (one for the byte, word clock) -> lonar_prbs -> controller
                                    lonar_deskew -> CODE[6:0]
  shared: lonar_train (ZQ, gate check, centring and deskew, alignment), lonar_byte (word boundary, slips),
          lonar_zq (search code ZQ, result -> TERM), lonar_idle (EN, GATE_EN), lonar_regs
```

## 2. Results

The datasheet, `doc/datasheet.rst`, gives the lane's pins, registers and
operating conditions and every row of the specification at each corner,
as `make datasheet` builds it from a recorded sign-off run.

All figures below come from the schematic (transistor netlists with
estimated wire loads), simulated in ngspice 45, except the idle exit and
the margin estimate, which come from the model. No layout exists, so no
figure is extracted. The lane, block, logic and planted-fault figures are
from `bash .ci/run` on a clean clone of 5722237 (`runs/ci_run_5722237.log`,
every bench's figures in `runs/signoff_ci.log`, both written by
`python3 -m lonar.ci_record`), which ended SIGNOFF PASS with all 28 rows
met and the five planted faults caught, in 1599 s of wall time.
The lane runs on the codes that lonar_top trains on the model at the same corner,
and simulates one read at 10 Gb/s with a 1.5 ps step: the sources hold for
2.2 ns and the strobe stays low 1.2 ns more, then two toggling strobe
periods, 128 bits of PRBS7, all compared, and 12 periods of postamble.

The following table gives the lane's figures at each corner.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Bit errors, PRBS7 at 10 Gb/s, at the trained lag | 0 | 0 | 0 | 0 |
| Bits compared, from the first data bit | at least 127 | 128 | 128 | 128 |
| Eye height at the sampler input (mV) | at least 100 at ss | 621 | 366 | 683 |
| Eye width at the sampler input (UI) | at least 0.5 at ss | 0.87 | 0.89 | 0.89 |
| Left / right margin at the sampling instant (ps) | | 42.1 / 44.6 | 42.4 / 43.2 | 42.9 / 44.5 |
| Receive energy (pJ/bit) | at most 2.0 at tt | 1.10 | 0.96 | 1.31 |
| Model against transistors, worst of eye height, width and both margins (%) | at most 20 | 2.6 | 4.5 | 2.5 |
| Training status, lonar_top on the model at the corner | 0 (ok) | 0 | 0 | 0 |
| Lane's pin / pin with the largest trained code | | 2 / 2 | 1 / 1 | 1 / 1 |
| ZQ code / delay code / bit slip / word boundary of the lane's pin, as trained | | 14 / 92 / 16 / 3 | 27 / 62 / 16 / 3 | 3 / 74 / 17 / 3 |
| Lag compared (word boundary and slip) / lag a search finds (bits) | | 16 / 16 | 16 / 16 | 17 / 17 |
| Rin small-signal / high chord / low chord at the trained code (Ohm) | 36 to 44 | 39.4 / 39.7 / 40.2 | 39.8 / 39.8 / 41.0 | 39.8 / 40.2 / 40.4 |
| RCK rise to the nearest QR / QF transition (ps) | | 358 / 258 | 338 / 235 | 364 / 335 |

The lane runs the pin with the largest trained code at its corner, whose
demux transitions lie closest to the capture edge: pin 2 at tt (skew
-12.22 ps) and pin 1 at ss and ff (10.81 ps), with its neighbours at their
own pins' skews. It compares its bits at the lag that the byte's word
boundary and the pin's slip give, 16 (boundary - 3) + slip, and a search
over every lag finds the same one. The eye at ss is 366 mV, where the
run on 8891d33 gave 383 mV on pin 7, the pin used before, with that pin's
skew and its neighbours'.
The model places its sampling instants
within a few picoseconds of the transistors', so model_agreement is met at
every corner. The eye plots are in `doc/plots/eye_tt.png` and
`doc/plots/eye_ss.png`, with both samplers' instants marked, drawn by
`python3 -m lonar.plots` from runs of `python3 -m lonar.lane` at tt and ss
made on the delay line and sampler before the wire changes, whose eyes
are within 0.4 mV of the CI figures (621.7 and 383.5 mV), the channel
loss in `doc/plots/channel_loss.png`, and the training trace at ss in
`doc/plots/train_ss_10g.png`.

The trained lane was also run at two crossings of the specification's
ranges with `make lane_crossed` (outside CI, `runs/lane_crossed_ss_cold.log`
and `runs/lane_crossed_ss_rc_low.log`). It is error-free at both. At ss and
-40 C the eye is 609 mV and the model agrees within 14.3%, and at ss with
low passives the eye is 143 mV, over the 100 mV row, with the model within
9.1%.

The 5 Gb/s lane, a stretch row of the specification, has no signoff bench
and is run at tt by `make lane RATE=5` (outside CI, `runs/lane5_tt.log`, on
dbcf407). It is the same deck at a 200 ps UI, on the codes, slip and word
boundary that lonar_top trains on the model at 5 Gb/s. The strobe runs at
2.5 GHz, so RCK, a quarter of it, runs at the controller clock's 625 MHz.
The read keeps the 10 Gb/s read's shape in strobe periods: 2.2 ns of
held sources, 1.2 ns of static strobe, two toggling periods, 128 bits of
PRBS7 and 12 periods of postamble. Training centred four pins near code 0
and four near the top of the line, and the lane runs pin 2, whose code of
126 is the largest (skew -12.22 ps). The run took 19.1 CPU minutes. The
following table gives its figures.

| Figure at tt, 5 Gb/s | Limit | Result |
|---|---|---|
| Bit errors, PRBS7 at the trained lag | 0 (stretch) | 0 |
| Bits compared, from the first data bit | at least 127 | 128 |
| Lag compared (word boundary 3, slip 17) / lag a search finds (bits) | | 17 / 17 |
| RCK period (ps) | | 1600.0 |
| RCK rise to the nearest QR / QF transition (ps) | | 689 / 704 |
| Eye height (mV) / width (UI) at the sampler input | | 635 / 0.95 |
| Left / right margin at the sampling instant (ps) | | 96.4 / 92.0 |
| Receive energy (pJ/bit) | | 2.09 |
| Model against transistors, worst of eye height, width and both margins (%) | at most 20 | 1.5 |

The slice draws 10.4 mW at 5 Gb/s against 10.8 mW at 10 Gb/s, because
the termination and the strobe path draw their current whatever the bit
rate, so the energy per bit nearly doubles. The specification's energy
row is set at 10 Gb/s.

No analog block is drawn, so `make wires` stands in for wiring: it runs
the lane, sampler, zq and model benches at tt and ss and the delay bench at
tt, ss and ff with every wire load at 0.15 fF and at 0.30 fF, outside CI
(`runs/wires_table.rst`, `runs/wires.log`, plot in
`doc/plots/wires_margins.png`). The following table gives the figures that
move against a limit at ss.

| Figure at ss | Limit | 0.15 fF | 0.30 fF |
|---|---|---|---|
| Bit errors of the trained lane, 128 bits | 0 | 0 | 0 |
| Eye height / width at the sampler input (mV / UI) | at least 100 / 0.5 | 383.1 / 0.863 | 383.8 / 0.863 |
| Sampler resolve time for 20 mV (ps) | at most 60 | 39.3 | 44.6 |
| Sampler offset before trim, worst seed (mV) | at most 20 | 11.6 | 11.1 |
| Largest delay step (ps) | at most 3 | 2.92 | 3.76 |
| Smallest delay step (ps) | at least 0 | 1.30 | 1.53 |
| Smallest tap-change step over the fine step before it | at least 1 (architecture) | 0.65 | 0.69 |
| RCK rise to QR and QF up to the reach code (ps) | at least 60 (architecture) | 155.1 | 134.6 |
| Strobe duty-cycle error, worst seed (ps) | at most 4 (architecture) | 5.70 | 6.48 |

The delay range at ff moves from 156.3 to 172.7 ps and the line stays
monotonic at every corner. Rin, the ZQ comparator, the idle exit and the
margin estimate do not move. The largest step at ss with doubled wires,
the tap-change steps and the duty-cycle error stay in `signoff/pending`.
The capture row at ss comes from a rerun of the delay bench there alone
(`make wires WIRES_ONLY=delay:ss`), whose capture decks reach code 102 at
0.15 fF and code 88 at 0.30 fF, the last codes that training can reach.

The following table gives the block benches' figures from the CI run on
5722237 (`runs/signoff_ci.log`). Offsets, Rin and the
comparator error are the worst of 20 mismatch seeds.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Rin after calibration, every seed and all three points (Ohm) | 36 to 44 | 38.6 to 41.1 | 39.1 to 41.7 | 38.8 to 40.4 |
| ZQ comparator error (% of Rin) | at most 3 | 1.34 | 1.42 | 1.27 |
| Spread of calibrated Rin over the seeds (%) | stretch | 4.15 | 3.28 | 2.67 |
| ZQ code found by the RTL search | | 14 | 27 | 3 |
| ZQ code found from idle on transistors, lonar_zq's own waveform, against the DC search | | 14 / 14 | 27 / 27 | 3 / 3 |
| Tap less its settled value at the first comparison, from idle (mV) | | 0.05 | 0.24 | 0.004 |
| Reference-resistor current with EN low (uA) | | 0.14 | 2.65 | 0.05 |
| Sampler offset before trim (mV) | at most 20 | 12.1 | 11.6 | 13.1 |
| Sampler resolve time for 20 mV (ps) | at most 60 at ss | 29.3 | 39.3 | 22.3 |
| Sampler aperture offset (ps) | | 4.2 | 5.1 | 3.2 |
| First demux latch slack, worst (ps) | | 94.2 | 91.0 | 95.9 |
| Largest / smallest delay step (ps) | at most 3 at ss / at least 0 | 2.05 / 1.19 | 2.92 / 1.30 | 2.00 / 0.55 |
| Delay range (ps) | at least 150 at ff | 194.9 | 251.6 | 156.3 |
| RCK rise to the nearest QR or QF transition over codes 0 to the reach code (127, 102, 127) / latest QF transition after an RCK rise (ps) | at least 60 (architecture) | 205 / 595 | 155 / 645 | 272 / 528 |
| Framing deck from reset: bits of the first three words that differ from the model's framing | 0 | 0 | 0 | 0 |
| Strobe duty-cycle error, pads to CK, worst seed (ps) | at most 4 (architecture) | 2.96 | 5.71 | 2.50 |
| Idle exit, word clocks at 10 / 5 Gb/s (model) | at most 64 | 6 / 5 | 7 / 6 | 6 / 5 |
| Wake-up time (ns) | | 1.60 | 2.03 | 1.60 |
| RCK less CK4 after an idle exit / after a normal opening (ps, modulo 800) | | 727.28 / 727.31 | 701.89 / 701.89 | 744.55 / 744.74 |
| Timing margin at 1e-12, estimate (UI, model) | stretch, 0.35 at tt | 0.61 | 0.58 | 0.63 |

The ZQ search started from idle ends at the DC search's code at every
corner. The idle exit counts word clocks from EN to the first error-free
word of the next read, with the gate opened only in its static preamble.

fe_term's base leg has grown from 305 to 312 units since the run on
44daacd, which moves every calibrated code down by about 0.77 and leaves three codes spare
at each end at every corner and crossing (see the note on spare ZQ codes
at ss). On those cells the zq bench finds codes 14, 27 and 3 at tt, ss and
ff, from idle as by the DC search, with every Rin and chord within 38.6 to
41.7 Ohm and the comparator error at most 1.42% (`runs/zq_tt.log`,
`runs/zq_ss.log`, `runs/zq_ff.log`). The CI run on 5722237 holds those
cells, and its lane figures above come from them.

The margin estimate assumes 1 ps rms jitter, 2 mV rms noise and a sampler
offset at the specification's 20 mV, closing the eye from both sides. The
strobe chain's duty-cycle error is over the plan's 4 ps at ss after three
attempts on the earlier line, the best of which (3.75 ps) was taken back
(doc/notes/strobe_duty_cycle.rst). The far-end
driver is untrimmed at every corner. The transistor lane carries one pin
of the byte, with that pin's skew, and the other seven pins' skews are
trained on the model only (`make train`, up to +-30 ps).

The following table gives the logic's figures, from the logic and reset
benches (lonar_top in Icarus around the model) and the synthesis check.

| Figure | Limit | Result |
|---|---|---|
| Logic bench cases / failed | at least 7 / 0 | 16 / 0 |
| Outputs X or Z after reset | 0 | 0 |
| ZQ code found on the model, from a start and from idle (model's code) | | 14, 14 (14) |
| ZQ with 20 Ohm / 80 Ohm outside | | code 31 high / code 0 low |
| Termination code after searches on 36 / 20 Ohm during 184 reads each, none dropped | | 20 / 20 (kept) |
| Trainings with postambles of 24 and 28 strobe periods, 10 and 5 Gb/s | | all ok |
| Trained instant from the pin's eye centre, worst of 8 pins, 10 / 5 Gb/s (ps) | at most 5 | 1.50 / 2.87 |
| Bytes compared whole at tt, ss and ff, both rates, model skews and pins over 30 ps: bit errors | 0 | 0 in all 12 |
| Word boundary trained / from the model's sampling instants | | 3 / 3 in every training |
| Sweep results after a mode write mid-sweep, codes 0 to 127 | 128 | 128 |
| First opening after idle exit, clocks from EN (WAKE_CLOCKS) | 16 | 16 |
| Idle exit, word clocks from EN to the first error-free byte, 10 / 5 Gb/s | at most 64 | 24 / 14 |
| Lone 16-bit read delivered at the tt, ss and ff parameters | | yes, yes, yes |
| Cells of lonar_top on the ASAP7 slow-corner library (`scripts/synth_check.sh`) | | 21252 |
| Flow setup slack, slow / fast (ps) | at least 0 | 8.28 / 8.63 |
| Flow hold slack, slow / fast (ps) | at least 0 | 41.45 / 12.98 |
| Flow route violations / derate (%) | 0 / 5 | 0 / 5.00 |

The flow rows come from the flow bench, the stock OpenROAD flow on
lonar_top at the slow and fast corners, in that CI run. It started with the
run, took 26.8 minutes of wall time and 71.4 CPU minutes, and routed with
no violation (layout of M2 to M9 in `doc/plots/layout.png`, drawn from that
run's GDS). Flow attempt 5 alone on 8 cores gave the same figures
(`runs/flow_attempt_5.log`). The clocks and constraints are in
`doc/blocks/logic.rst`, section 11.

The logic bench's idle exit waits WAKE_CLOCKS at its reset of 16 clocks
(25.6 ns), where the model bench's 6 and 7 word clocks take the model's
own wake-up time. The logic bench took 13.1 CPU minutes, most of them in
the model's characterisation, against the 10 that the plan gives it with
the reset bench (listed as `logic_bench_cpu` after three attempts). `make logic_faults` puts
each of the six repaired logic faults back into a copy of the tree, and
its case fails on each; the byte fault is caught by the RTL testbench
`tests/lonar_byte_tb.sv`, since the model's first bits fall in one word
(`runs/logic_faults.log`).

The planted faults run in CI on a patched copy of the tree. With one
sampler input device at one fin, the worst offset is 196 to 213 mV. With
VREF's decoupling written 1n, the idle exit takes 263 to 1266 word clocks.
Both rows fail at every corner. A ZQ search that never tries its last bit
finds code 13 and fails the three ZQ cases of the logic bench, run on the
ZQ table at tt alone, and a clock period written in ns in the SDC leaves
-1255 ps of setup slack at the slow corner before placement
(`runs/signoff_ci.log`).
The whole run took 1599 s of wall time and 184.0 CPU minutes on 8 cores,
with the spec check at 1360 s and the faults at 161 s, and never more than
8 simulators at once (`runs/ci_run_5722237.log`, which gives every bench's
wall time, CPU minutes and minutes queued for a core). The flow met every
row there: setup slack 5.43 ps at slow and 11.72 ps at fast, hold slack
39.10 ps and 10.81 ps, no route violation. Every bench starts
with the sign-off run and waits for core slots, the flow first and the
lanes next. The run on
b856c9b took 3345 s and 297.7 CPU minutes on the machine of the earlier
records (`runs/ci_run_b856c9b.log`), so CPU minutes compare only between
runs on one machine. The delay bench took 11.8 to 13.7 CPU minutes a
corner, within the 15 that the plan gives it, the lane 10.9 to 12.4, and
the logic and reset benches 11.1 together against their 10 (listed as
`logic_bench_cpu`).

`signoff run signoff/lonar.toml --release` on the same clone of 5722237
ended SIGNOFF PASS as well (`runs/signoff_release.log`).

What is not met is listed, with its reason, in `signoff/pending`, which CI
prints. Each row gives its best figure and its recorded attempts. The
strobe duty-cycle rows are not yet shown out of reach: a larger first
stage in fe_gain met the 4 ps budget on the chain deck at every corner run,
ss with low passives included, and waits for the lane, model and energy
rows. The stretch row of the 5 Gb/s lane has no signoff bench and stands
under a key of the project's own.

## 3. Commands

Two commands serve a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make lane` | the transistor lane at the typical corner through `signoff sim` (`make lane CORNER=ss` for another corner), recorded in `runs/lane_<corner>.log` |
| `make test` | the unit tests (pytest), then `signoff run signoff/lonar.toml -j 24`, whole, with every bench started at once and the simulators and flow steps held to the cores by the project's core slots |

Both need `signoff`, the project's sign-off command (`signoff help`), on
the path beside the simulators and flow listed below. A run is signed off
only when its last line is `SIGNOFF PASS`.

Longer runs are make targets, each recorded in `runs/`, failures too:

| Command | What it does |
|---|---|
| `make zq` (also `sampler`, `sampler_timing`, `delay`, `model`) | one block bench through `signoff sim` at `CORNER` (tt by default) |
| `make crossed` | the zq, sampler, sampler timing, delay and model benches at the crossings ss_cold, ff_hot, ss_rc_low and ff_rc_high, each recorded in `runs/crossed_<bench>_<corner>.log`; `CROSSED=ss_rc_low CROSSED_BENCHES=zq` runs a part of them |
| `make zq_idle_step CORNER=ss_rc_low` | the zq bench's transient from idle with the time step free and held through each decision at 20, 10, 5 and 1 ps, with the operating point's Newton iterations, recorded in `runs/zq_idle_step_<corner>.log` |
| `make op` | the whole lane deck's operating point by plain Newton iterations at delay codes 0, 23, 63 and 127 |
| `make model_insertion` | a copy of the model with 20 ps planted in its clock insertion, against the recorded tt lane |
| `make idle` | idle entry and exit at both rates, lonar_top on the model at tt, recorded in `runs/idle.log` |
| `make train RATE=10` (or `RATE=5`) | lonar_top trained on the model at `CORNER`, with every pin's code, slip and window edges and its trace in `doc/plots/train_<corner>_<rate>g.png`; `SKEW=30` spreads the pins over +-30 ps |
| `make logic_faults` | each repaired logic fault put back into a copy of the tree (`tests/faults/logic_*.patch`) against the logic bench cases, and for the byte fault the RTL byte testbench, that must catch it, recorded in `runs/logic_faults.log` |
| `make lane RATE=5` | the trained transistor lane at 5 Gb/s at `CORNER`, on the codes that lonar_top trains on the model at 5 Gb/s, outside signoff, recorded in `runs/lane5_<corner>.log` |
| `make lane_crossed CORNER=ss_cold` | the trained lane at one crossing, outside signoff, recorded in `runs/lane_crossed_<corner>.log` |
| `make flow` | the stock ORFS asap7 flow on lonar_top, routed, with its slack, violation and derate figures, in `build/flow`, its summary recorded in `runs/flow.log` |
| `make wires` | the sampler, sampler timing, delay, zq, model and lane benches at tt and ss (the delay bench at ff too) with every wire load at 0.30 fF and at 0.15 fF, outside signoff, with the margin table in `runs/wires_table.rst`, the runs in `runs/wires.log` and the plot in `doc/plots/wires_margins.png`; `WIRES_BASE` takes the 0.15 fF figures from a signoff run of the same tree |

`make datasheet` writes `doc/datasheet.rst` from the whole CI run that
`runs/` records (`signoff_table.md`, `signoff_values.csv` and
`signoff_ci.log`), and fails when one of its inputs is missing or garbled.
`DATASHEET_SPEC` and `DATASHEET_RECORD` take another signoff output folder
and its record.

`bash .ci/run` installs what is missing, synthesises the RTL on the ASAP7
cells (`scripts/synth_check.sh`, no latch and no undriven or multiply driven
net), runs `make test` with a watch that fails CI if more simulators than
cores run at once, and prints each bench's times, its own wall time and
CPU minutes. The
project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with OSDI | every simulation |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models (`models/osdi/bsimcmg.osdi`, `models/ngspice/7nm_*.pm`) |
| Python 3 with numpy, pytest and cocotb | bench scripts, the model, the logic bench and tests; `.ci/run` installs them from `requirements.txt` |
| Icarus Verilog and Yosys (read_slang built in) | the RTL in the lane, zq, logic and reset benches, and its synthesis check |
| OpenROAD-flow-scripts with its ASAP7 platform under `$FLOW_HOME`, OpenROAD and Yosys | the standard-cell Liberty for the synthesis check, and the flow bench (`flow/run.sh`) |
| KLayout's Python module under `$PYTHON_EXE` | the layout plot (`python3 -m lonar.layout`) |
| matplotlib | only for `make plots`, `make train` and `python3 -m lonar.channel --plot`, which draw the plots |

Debian's ngspice, Icarus Verilog and Yosys are installed by `.ci/run` only
where none is on the path.

## 4. Benches

Each bench is a command bench of `signoff/lonar.toml`. It builds its decks
from the corner header and the cell netlist that signoff supplies, gives
its independent runs to a pool of workers (one ngspice thread and one run
folder each), prints `name = number` lines and its own `cpu_minutes`,
`wall_minutes` and `core_wait_minutes`, and exits non-zero when a run
fails or a figure cannot be measured. Every ngspice and Icarus process of
every bench holds one of the machine's core slots while it runs
(`lonar/cores.py`), so a sign-off run never has more simulators than
cores. The lane's runs take a free slot first, then the delay bench's
capture decks, then the rest in the order they asked.

| Bench | Content | Rows |
|---|---|---|
| `zq` | ZQ node at all 32 codes, then 20 mismatch seeds: comparator offset, the RTL binary search `rtl/lonar_zq.sv` in Icarus on the codes it visits, Rin at the code found (small-signal and both chords); reference current with EN low; a tap placed just above a step; the ZQ path from idle on transistors, driven by lonar_zq's own waveform from Icarus | rin_cal, zq_comparator, rin_spread |
| `sampler` | offset of 20 seeds by bisection with VREF from vref_replica, resolve time for +-20 mV; alone, because the planted sampler fault reruns it at every corner | sampler_offset, sampler_resolve_ss |
| `sampler_timing` | aperture offset, first-latch slack of both samplers on the real dividers and demuxes; the framing deck of gate, dividers and demux from reset, its first three words against the model's framing | demux_slack and framing_mismatches (rows of the project's own), sampler_aperture (stretch) |
| `delay` | delay at all 128 codes with the code stepped while the strobe runs (four transients of 32 codes), step and range, duty-cycle error of the strobe chain from the pads to CK over 20 seeds; QR and QF distance to both RCK edges at codes 0, 63, 97 and 127 | delay_step_ss, delay_range_ff, delay_monotonic |
| `model` | the idle deck (receive current with EN low, VREF settling), the wake-up deck (EN raised with the gate shut, the gate opened in a static preamble, RCK less CK4 against a normal opening) and the characterisation the margin estimate needs, then the model's idle exit and margin at 1e-12 | idle_exit_10g, idle_exit_5g, timing_margin_tt |
| `lane` | the model's whole characterisation and lonar_top trained on it in Icarus, then the transistor lane at the trained codes: one read of PRBS7 through pads and channel, words taken at the transistor RCK and compared at the trained lag, eye, margins at the sampling instants, energy, and the model's eye and margins against the transistors | prbs rows, eye rows, energy_tt, model_agreement |
| `logic` (no corners) | the model characterised at tt, and its timing and framing at ss and ff; lonar_top in Icarus under cocotb, with the model as the far end, the analog slice and the ZQ comparator; twelve cases, each judged against the model or a reference in Python | logic_bench, logic_cases |
| `reset` (no corners) | lonar_top reset in Icarus, every output bit checked for X or Z | reset_unknown |

Mismatch is drawn by each bench: every FinFET gets DELVTRAND from a fixed
seed with sigma 7.07 mV / sqrt(nfin x nf), so a pair of one-fin devices has
10 mV sigma.

The lane at one corner runs these steps:

1. The model is characterised at the corner (`lonar/train.py`), at the ZQ
   code that lonar_zq's search finds on the zq bench's node decks, with the
   line's delay at every code from the stepped decks.
2. lonar_top is trained on the model in Icarus at 10 Gb/s: the ZQ search,
   the gate check, the sweep of the delay codes from 0 with a training
   read at each, until every pin has a whole window or the sweep reaches
   SWEEP_LIMIT_10G, and the alignment. The lane takes the ZQ code,
   the byte's word boundary, and the delay code and bit slip of its pin,
   from the RTL. Its pin is the one with the largest trained code at the
   corner, and it and its neighbours carry those pins' skews in the model.
   If the RTL's ZQ code differs from the characterisation's, the model is
   characterised again at the RTL's code.
3. The termination and replica checks run at the trained ZQ code
   (`benches/fe_rin.sp` from the tt operating point as nodesets,
   `benches/zq_off.sp`).
4. The transistor run carries one read. The strobe is static low through
   the 2.2 ns power-up hold and 1.2 ns more, GATE_EN rises 1 ns before the
   first rising strobe edge, two toggling strobe periods come with DQ
   static low, and then 128 bits of PRBS7 on the victim and both
   neighbours, which end in their own fe_term and fe_gain. The run ends
   12 strobe periods after the last bit. Every run starts from rest
   (`uic`), with the enable nets and the delay line's nodes at their known
   state, because ngspice finds no operating point for the whole deck at
   ff and -40 C.
5. The demux outputs are taken at every rising edge of the transistor RCK
   after the gate opens and put in the gearbox's order. The 128 data bits
   are compared at one lag only, the word in which the model's framing puts
   the first data bit and the RTL's slip. The lag that a search over every
   lag would choose is printed beside it, with the distance from the RCK
   edges that carry the compared bits to the nearest QR and QF transition.
6. The eye and the margins are measured over the data bits at each
   sampler's instant, its clock edge plus the aperture offset, and compared
   with the model's read at the same codes and skews.

The receive supply, the far-end supply and the neighbour terminations are
separate sources, so `energy_pj_per_bit` is one DQ slice, the whole strobe
path and the ZQ path held off. A short run proves no low error rate: the
lane simulates a few hundred bits, and ngspice's devices are noiseless in
transient.

## 5. Tree

| Path | Content |
|---|---|
| `cells/` | one hand-written subcircuit per block, and the lane top `rx_slice.sp` |
| `benches/` | block decks, the generated channel and the development stand-ins |
| `lonar/` | benches, the model (`model.py`) and its characterisation (`characterise.py`, `decks.py`, `wake.py`), stimulus, channel generator, measurement code |
| `rtl/` | synthesisable SystemVerilog, one module a file under `lonar_top` |
| `scripts/` | the synthesis check |
| `tests/` | pytest tests, the RTL testbenches and the planted faults (`tests/faults/`); inputs the project writes are in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `runs/` | recorded results of make targets, failures too |
| `doc/` | the datasheet, circuit rules, design review, block datasheets, design-failure notes, plots |
