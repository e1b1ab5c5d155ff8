| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charge gain at the shaper peak | at least 40 | 55.8 | uV/e | slow | 55.8 | 55.8 | met on the schematic |
