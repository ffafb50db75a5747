<!-- Generated 2026-12-24 18:54 UTC by benches/datasheet.py --record from signoff's output of commit 47e3807; do not edit by hand. -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached: lowest band, fine DAC at its low end | at most 3.25 | 2.5061 | GHz | tt | 2.4201 | 2.5061 | met on the schematic |
| Highest frequency reached: highest band, fine DAC at its high end | at least 4.75 | 5.6362 | GHz | ss | 5.6362 | 6.12 | met on the schematic |
| Least overlap of two adjacent bands, as a share of a band's width | at least 10 | 62.53 | % | ff | 62.53 | 66.53 | met on the schematic |
| Worst error of the eight untrimmed phases from ideal 45 degree spacing at 4.75 GHz, over the fixed mismatch seeds | at most 2 | 0.96 | ps | ff | 0.896 | 0.96 | met on the schematic |
| Integrated random jitter, 1 to 125 MHz at 4 GHz, estimated from simulated sensitivities (worst corner is the worst row value) | at most 3 | 1.3144 | ps | ff | 0.7329 | 1.3144 | met on the schematic |
| Stretch: integrated random jitter | at most 2.2 | 1.3144 | ps | ff | 0.7329 | 1.3144 | met on the schematic (stretch) |
| Bandwidth of the frequency-tracking integral path at 4 GHz | at least 1, at most 2 | 1.018 | MHz | ss | 1.018 | 1.859 | met on the schematic |
| Cold start to lock, worst over ratios 13 to 19 | at most 3 | 2.868 | us | tt | 2.868 | 2.868 | met on the schematic |
| Relock after a ratio change from 16 to 18 | at most 1.5 | 1.188 | us | tt | 1.188 | 1.188 | met on the schematic |
| Stretch: relock after a ratio change from 16 to 18 | at most 1 | 1.188 | us | tt | 1.188 | 1.188 | missed on the schematic (stretch) |
| Reference cycles to lock from a 30 degree phase step, typical corner | at most 16 | 3 | cycles | tt ratio=16 | 3 | 3 | met on the schematic |
| Reference cycles to lock from a 30 degree phase step, slow corner | at most 16 | 2 | cycles | ss ratio=16 | 2 | 2 | met on the schematic |
| Reference cycles to lock from a 30 degree phase step, fast corner | at most 16 | 3 | cycles | ff ratio=16 | 3 | 3 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, typical corner | at most 3 | 0.926 | ps | tt ratio=16 | 0.926 | 0.926 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, slow corner | at most 3 | 1.31 | ps | ss ratio=16 | 1.31 | 1.31 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, fast corner | at most 3 | 1.476 | ps | ff ratio=16 | 1.476 | 1.476 | met on the schematic |
| Deterministic jitter from injection, peak to peak over reference cycles 16 to 40, eight outputs | at most 5 | 4.427 | ps | ss ratio=16 | 4.427 | 4.427 | met on the schematic |
| Power of the analog blocks from the supply over reference cycles 16 to 40, locked | at most 11 | 2.59 | mW | tt ratio=16 | 2.59 | 2.59 | met on the schematic |
| Largest difference of model and transistors on the phase-step response, as a share of the step | at most 20 | 11.78 | % | tt ratio=16 | 4.14 | 11.78 | met on the schematic |
| Failed cases of the logic bench on the RTL, the failing-calibration case among them | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Failed cases of the logic bench on the routed netlist | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Register reads of the bring-up log, ratios 16 then 18, that the RTL in Icarus does not read back identically | at most 0 | 0 | reads | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow library, 250 MHz | at least 0 | 0.1465 | ns | tt | 0.1465 | 0.1465 | met |
| Worst hold slack of the routed logic at the fast library | at least 0 | 0.0192 | ns | tt | 0.0192 | 0.0192 | met |
| DRC markers of the routed logic: router check and the flow's KLayout deck | at most 0 |  | markers |  |  |  | not measured |
