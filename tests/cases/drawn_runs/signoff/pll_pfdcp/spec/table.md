| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error of the drawn phase detector and pump (typed) | at most 150 | 124.2 | ps | tt vc=1.5 sample 4 | 41.8 | 124.2 | met |
