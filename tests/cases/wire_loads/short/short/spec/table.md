| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors in short mode | at most 0 |  | bits |  |  |  | not measured |
