| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to a decision | at most 60 | 71.5 | ps | ss wire_scale=2.0 | 22.25 | 71.5 | missed |
| output swing | at least 100 | 140 | mV | ff wire_scale=2.0 | 140 | 180 | met |
| setup slack after routing | at least 0 |  | ns |  |  |  | not measured |
