| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth | at least 10, at most 17 | 10.362 | MHz | tt | 10.362 | 10.99 | met on the schematic |
| Integrated random jitter | at most 4 | 3.231 | ps | tt | 3.231 | 3.231 | met on the schematic |
| Least bandwidth over the seeds | at least 10 |  | MHz |  |  |  | not measured |
| Settling after a phase step | at most 400 | 156 | ns | ff | 144 | 156 | met on the schematic |
| Failed checks of the sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Supply pushing | at least -0.06, at most 0.06 | -0.6087 | GHz/V | ss | -0.6087 | 0.3484 | missed on the schematic |
| Bandwidth at slow cold | at least 10, at most 17 | 16.068 | MHz | ss temp=-40.0 | 16.068 | 16.068 | met on the schematic |
