| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC with 100 fF sensor | at most 150 | 152.3 | e rms | slow | 152.3 | 152.3 | missed on the schematic |
| enc_typ | at most 90 | 152.3 | e rms | slow | 152.3 | 152.3 | missed on the schematic (stretch) |
