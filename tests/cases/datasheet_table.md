# Test input for tests/test_datasheet.py in the form of signoff's spec/table.md. Its figures are chosen for the test and come from no run.
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| errors in 127-bit PRBS7 at 10 Gb/s with trained codes, transistors, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits compared in each lane run | at least 127 | 128 | bits | tt | 128 | 136 | met on the schematic |
| model against transistors on eye height, eye width and both margins at the trained code, each printed and judged | at most 20 | 21.5 | % | ss | 1.2 | 21.5 | missed on the schematic |
| errors in 127-bit PRBS7 at 5 Gb/s, transistors | at most 0 |  | bits |  |  |  | not measured (stretch) |
| input resistance after calibration, small-signal and at both data levels, every mismatch sample | at least 36, at most 44 | 38.5 | Ohm | ff | 38.5 | 41.53 | met on the schematic |
| delay at the last code less delay at the first | at least 150 | 156.3 | ps | ff | 156.3 | 156.3 | met on the schematic |
| word clocks from idle exit to the first error-free word at 10 Gb/s, from the model | at most 64 | 7 | words | ss | 6 | 7 | met on the schematic |
| worst setup slack at the slow corner, 5% derate | at least 0 | 8.28 | ps | tt | 8.28 | 8.28 | met |
