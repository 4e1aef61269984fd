| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each N from 16 to 22 has a band (typed) | at least 0 | 9.8 | % | ss | 9.8 | 15.7 | met |
| Least overlap of adjacent bands (typed) | at least 10 | 52.6 | % | ff_hot | 52.6 | 74.9 | met |
