<!-- Generated 2026-12-23 02:33 UTC by benches/datasheet.py --record from signoff's output of commit 13491a5; do not edit by hand. -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Failed cases of the logic bench on the RTL, the failing-calibration case among them | at most 0 | 1 | cases | tt | 1 | 1 | missed |
| Reference cycles to lock from a 30 degree phase step, typical corner | at most 16 | 3 | cycles | tt ratio=16 | 3 | 3 | met on the schematic |
| Reference cycles to lock from a 30 degree phase step, slow corner | at most 16 | 3 | cycles | tt ratio=16 | 3 | 3 | met on the schematic |
| Reference cycles to lock from a 30 degree phase step, fast corner | at most 16 | 3 | cycles | tt ratio=16 | 3 | 3 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, typical corner | at most 3 | 1.704 | ps | tt ratio=16 | 1.704 | 1.704 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, slow corner | at most 3 | 1.704 | ps | tt ratio=16 | 1.704 | 1.704 | met on the schematic |
| Largest injection phase error over reference cycles 16 to 40, fast corner | at most 3 | 1.704 | ps | tt ratio=16 | 1.704 | 1.704 | met on the schematic |
| Deterministic jitter from injection, peak to peak over reference cycles 16 to 40, eight outputs | at most 5 | 3.569 | ps | tt ratio=16 | 3.569 | 3.569 | met on the schematic |
| Power of the analog blocks from the supply over reference cycles 16 to 40, locked | at most 11 | 2.504 | mW | tt ratio=16 | 2.504 | 2.504 | met on the schematic |
| Largest difference of model and transistors on the phase-step response, as a share of the step | at most 20 | 5.87 | % | tt ratio=16 | 5.87 | 5.87 | met on the schematic |
