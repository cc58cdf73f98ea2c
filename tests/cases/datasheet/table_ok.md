| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|T(1.32 V) - T(1.08 V)\| from -40 to 125 degC | at most 0.5 | 0.18738 | degC | slow_cold | 0.058023 | 0.18738 | met |
| a row not run yet | at most 2 |  | degC |  |  |  | not measured |
