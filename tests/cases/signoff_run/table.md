| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after power-up | at least 1.176, at most 1.224 | 1.1848 | V | typ | 1.1848 | 1.1848 | met on the schematic |
| Start-up time | at most 500 | 11.149 | us | ss_cold temp=-40 | 8.22 | 11.149 | met on the schematic |
| Model agreement | at most 2 |  | mV |  |  |  | not measured |
