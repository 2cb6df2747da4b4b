| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power | at least 8 | 8.6453 | dBm | fast_hot | 8.6453 | 13.141 | met on the schematic |
| Model against transistors | at most 0.5 | 0.2 | dB | slow_cold | 0.01 | 0.2 | met on the schematic |
