| Row | Limit | Worst | Unit | Where | Least | Greatest |
|---|---|---|---|---|---|---|
| a row | at most 0.5 | 0.18738 | degC | slow_cold | 0.058023 | 0.18738 |
