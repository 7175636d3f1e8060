| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| biquad Q at two bias currents | at least 18.5, at most 27 | 19 |  | slow_cold ib_scale=1.0 | 19 | 26 | met |
