<!-- Generated 2026-12-23 02:54 UTC by benches/datasheet.py --record from signoff's output of commit 13491a5; do not edit by hand. -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Failed cases of the logic bench on the RTL, the failing-calibration case among them | at most 0 | 1 | cases | tt | 1 | 1 | missed |
| Lowest frequency reached: lowest band, fine DAC at its low end | at most 3.25 | 2.5166 | GHz | tt | 2.5166 | 2.5166 | met on the schematic |
| Highest frequency reached: highest band, fine DAC at its high end | at least 4.75 | 6.0598 | GHz | tt | 6.0598 | 6.0598 | met on the schematic |
| Least overlap of two adjacent bands, as a share of a band's width | at least 10 | 64.67 | % | tt | 64.67 | 64.67 | met on the schematic |
| Worst error of the eight untrimmed phases from ideal 45 degree spacing at 4.75 GHz, over the fixed mismatch seeds | at most 2 | 0.891 | ps | tt | 0.891 | 0.891 | met on the schematic |
| Integrated random jitter, 1 to 125 MHz at 4 GHz, estimated from simulated sensitivities (worst corner is the worst row value) | at most 3 | 3.542 | ps | tt | 3.542 | 3.542 | missed on the schematic |
| Stretch: integrated random jitter | at most 2.2 | 3.542 | ps | tt | 3.542 | 3.542 | missed on the schematic (stretch) |
| Bandwidth of the frequency-tracking integral path at 4 GHz | at least 1, at most 2 | 1.514 | MHz | tt | 1.514 | 1.514 | met on the schematic |
| Cold start to lock, worst over ratios 13 to 19 | at most 3 | 2.7 | us | tt | 2.7 | 2.7 | met on the schematic |
| Relock after a ratio change from 16 to 18 | at most 1.5 | 1.188 | us | tt | 1.188 | 1.188 | met on the schematic |
| Stretch: relock after a ratio change from 16 to 18 | at most 1 | 1.188 | us | tt | 1.188 | 1.188 | missed on the schematic (stretch) |
| Reference cycles to lock from a 30 degree phase step, typical corner | at most 16 | 3 | cycles | tt ratio=16 | 3 | 3 | met on the schematic |
| Reference cycles to lock from a 30 degree phase step, slow corner | at most 16 | 3 | cycles | tt ratio=16 | 3 | 3 | met on the schematic |
| Reference cycles to lock from a 30 degree phase step, fast corner | at most 16 | 3 | cycles | tt ratio=16 | 3 | 3 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, typical corner | at most 3 | 1.704 | ps | tt ratio=16 | 1.704 | 1.704 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, slow corner | at most 3 | 1.704 | ps | tt ratio=16 | 1.704 | 1.704 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, fast corner | at most 3 | 1.704 | ps | tt ratio=16 | 1.704 | 1.704 | met on the schematic |
| Deterministic jitter from injection, peak to peak over reference cycles 16 to 40, eight outputs | at most 5 | 3.569 | ps | tt ratio=16 | 3.569 | 3.569 | met on the schematic |
| Power of the analog blocks from the supply over reference cycles 16 to 40, locked | at most 11 | 2.504 | mW | tt ratio=16 | 2.504 | 2.504 | met on the schematic |
| Largest difference of model and transistors on the phase-step response, as a share of the step | at most 20 | 5.87 | % | tt ratio=16 | 5.87 | 5.87 | met on the schematic |
