| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to a decision | at most 60 |  | ps |  |  |  | not measured |
| output swing | at most 100 |  | mV |  |  |  | not measured |
