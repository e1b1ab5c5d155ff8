| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC with 100 fF sensor | at most 150 |  | e rms |  |  |  | not measured |
| enc_typ | at most 90 |  | e rms |  |  |  | not measured (stretch) |
