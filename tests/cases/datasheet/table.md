| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at 2 fC, every corner | at least 80, at most 160 | 95.5 | mV/fC | ss_hot leak=0 q=2e-15 | 95.5 | 110.3 | met |
| Model peak at 4 fC against the transistors | at most 10 |  | % |  |  |  | not measured |
| Baseline back within 2 mV 2 us after 30 fC with 20 nA, at tt | at most 2 | 0.068 | mV | tt leak=2e-08 q=3e-14 | 0.068 | 0.068 | met (stretch) |
