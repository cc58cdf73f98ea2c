| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| precise range on the model after one offset trim: largest \|error\| | at most 2 | 1.1 | degC | slow_cold | 0.9 | 1.1 | not met |
| the same, every mismatch sample at every corner | at most 2 | 1.45 | degC | slow_cold sample 2 | 0.65 | 1.45 | not met |
| fast range on the model under mismatch, no trim: largest \|error\| | at most 6 | 3.5 | degC | slow_cold sample 1 | 1.9 | 3.5 | not met |
| precise range on the model after the trim: the stretch limit | at most 1 | 1.1 | degC | slow_cold | 0.9 | 1.1 | not met (stretch) |
