| Row | Limit | Worst |
|---|---|---|
| IIP3 goal at typical | at least 2 | 2.28 |
| gain | at least 11 | 14.02 |
