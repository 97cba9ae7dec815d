<!-- Written by python3 -m lonar.ci_record from that run's output: build/signoff/lonar/spec/table.md of bash .ci/run on a clean clone of 5722237, 2026-12-23, with ../shared beside it and an empty HOME. -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| errors in 127-bit PRBS7 at 10 Gb/s with trained codes, transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits compared in the typical lane run | at least 127 | 128 | bits | tt | 128 | 128 | met on the schematic |
| errors in 127-bit PRBS7 at 10 Gb/s with trained codes, transistors, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits compared in each lane run | at least 127 | 128 | bits | tt | 128 | 128 | met on the schematic |
| eye height at the sampler input, transistors | at least 100 | 365.81 | mV | ss | 365.81 | 365.81 | met on the schematic |
| eye width at the sampler input, transistors | at least 0.5 | 0.88728 | UI | ss | 0.88728 | 0.88728 | met on the schematic |
| one DQ slice and the whole strobe path at 10 Gb/s, far-end drivers and synthesised logic excluded | at most 2 | 1.0992 | pJ/bit | tt | 1.0992 | 1.0992 | met on the schematic |
| model against transistors on eye height, eye width and both margins at the trained code, each printed and judged | at most 20 | 4.4759 | % | ss | 2.4996 | 4.4759 | met on the schematic |
| errors in 127-bit PRBS7 at 5 Gb/s, transistors | at most 0 |  | bits |  |  |  | not measured (stretch) |
| input resistance after calibration, small-signal and at both data levels, every mismatch sample | at least 36, at most 44 | 41.684 | Ohm | ss | 38.588 | 41.684 | met on the schematic |
| ZQ comparator offset referred to the calibrated resistance, worst of the mismatch run | at most 3 | 1.4171 | % | ss | 1.2686 | 1.4171 | met on the schematic |
| spread of the calibrated input resistance across the mismatch run, reported | no limit | 4.1502 | % | tt | 2.6723 | 4.1502 | measured on the schematic (stretch) |
| offset before trim referred to the sampler input, worst of the mismatch run | at most 20 | 13.057 | mV | ff | 0.6115 | 13.057 | met on the schematic |
| 20 mV input to logic level, both polarities | at most 60 | 39.28 | ps | ss | 39.148 | 39.28 | met on the schematic |
| largest delay step over all codes | at most 3 | 2.9125 | ps | ss | 2.9125 | 2.9125 | met on the schematic |
| delay at the last code less delay at the first | at least 150 | 156.28 | ps | ff | 156.28 | 156.28 | met on the schematic |
| smallest delay step over all codes | at least 0 | 0.55369 | ps | ff | 0.55369 | 1.3022 | met on the schematic |
| word clocks from idle exit to the first error-free word at 10 Gb/s, from the model | at most 64 | 7 | words | ss | 6 | 7 | met on the schematic |
| word clocks from idle exit to the first error-free word at 5 Gb/s, from the model | at most 64 | 6 | words | ss | 5 | 6 | met on the schematic |
| estimated timing margin at 1e-12, assuming 1 ps rms jitter and 2 mV rms noise | at least 0.35 | 0.61432 | UI | tt | 0.61432 | 0.61432 | met on the schematic (stretch) |
| failed cases of the self-checking logic bench | at most 0 | 0 | cases | tt | 0 | 0 | met on the schematic |
| ZQ, ZQ out of range, centring and deskew, PRBS, registers, idle at both rates, time-out | at least 7 | 18 | cases | tt | 18 | 18 | met on the schematic |
| outputs that are X or Z after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack at the slow corner, 5% derate | at least 0 | 5.43 | ps | tt | 5.43 | 5.43 | met |
| worst hold slack at the slow corner, 5% derate | at least 0 | 39.1 | ps | tt | 39.1 | 39.1 | met |
| worst setup slack at the fast corner, 5% derate | at least 0 | 11.72 | ps | tt | 11.72 | 11.72 | met |
| worst hold slack at the fast corner, 5% derate | at least 0 | 10.81 | ps | tt | 10.81 | 10.81 | met |
| detailed-route violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| timing derate applied, early and late, in both corners | at least 5 | 5 | % | tt | 5 | 5 | met |
| worst setup and hold slack at the first demux latch, both samplers, 20 mV and full swing | at least 0 | 90.979 | ps | ss | 90.979 | 95.885 | met on the schematic |
| bits of the first three gearbox words from reset that differ from the model's framing | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| mean flip instant after the CK crossing, 20 mV and full-swing steps, both directions, reported | no limit | 4.1708 | ps | tt | 3.1773 | 5.1032 | measured on the schematic (stretch) |
