| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential DC gain, worst of 2 mismatch samples | at least 40 | 44.25 | dB | ss sample 1 | 44.25 | 52 | met |
| Total supply current, worst of 2 mismatch samples | at most 60 | 48 | uA | ss sample 2 | 40 | 48 | met |
| Input-referred noise density at 1 MHz | at most 30 | 33 | nV/rtHz | ss | 25 | 33 | missed (stretch) |
| Total supply current with design margin: under the locked 60 uA | at most 46 | 48 | uA | ss sample 2 | 40 | 48 | missed |
