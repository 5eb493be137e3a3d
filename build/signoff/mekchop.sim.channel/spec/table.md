| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sensitivity per +100 fF at typical, before trim | at least 170, at most 230 | 197.68 | mV | tt | 197.68 | 197.68 | met on the schematic |
| Sensitivity per +100 fF, before trim | at least 170, at most 230 | 197.68 | mV | tt | 197.68 | 197.68 | met on the schematic |
| Power from the supply and the references | at most 1.6 | 0.64389 | mW | tt | 0.64389 | 0.64389 | met on the schematic |
