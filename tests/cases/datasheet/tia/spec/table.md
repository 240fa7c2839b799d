| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA -3 dB bandwidth, 300 fF photodiode and pad, long-reach code (extracted layout) | at least 1.75 | 2.0331 | GHz | ss | 2.0331 | 3.9905 | met |
