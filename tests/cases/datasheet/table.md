| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stored-data flips over every legal strike case | at most 0 |  |  |  |  |  | not measured |
| write0_delay | at most 500 | 114.57 | ps | ss_hot | 80.932 | 114.57 | met |
| read_swing_mc | at least 100 | 1200.5 | mV | tt sample 2 | 1200.5 | 1200.7 | met |
| half-selected cells on a held bitline whose data changed during a write | at most 0 | 0 |  | tt | 0 | 0 | met |
