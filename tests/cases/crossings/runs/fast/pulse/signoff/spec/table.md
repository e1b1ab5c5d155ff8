| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charge gain at the shaper peak | at least 40 | 38.5 | uV/e | fast | 38.5 | 38.5 | missed on the schematic |
