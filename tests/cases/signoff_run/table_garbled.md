| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after power-up | at least 1.176, at most 1.224 | 1.1848 | V | typ
