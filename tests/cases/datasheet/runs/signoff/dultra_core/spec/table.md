| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance of the core alone | at least 59, at most 63 | 61.42 | dBΩ | tt | 61.42 | 61.42 | met |
