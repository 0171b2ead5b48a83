| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential swing into the standard load, settled, smaller polarity | at least 0.6 | 0.7074 | V | ss | 0.7074 | 1.5575 | met |
| rate_plain | at least 400 |  | Mb/s |  |  |  | not measured |
| swing_temps_typeb | at least 0.6 | 0.91437 | V | tt temp=125 | 0.91437 | 1.2405 | met |
| kit_swing | no limit |  | V |  |  |  | not measured (stretch) |
| bias_drop | at most 50 | 0 | mV | tt | 0 | 0 | met |
| term_r | at least 85, at most 115 | 111.18 | ohm | ss | 90.551 | 111.18 | met |
| swing_typeb_x2 | at least 1 | 1.14 | V | ss | 1.14 | 2.1 | met |
| delay_tt_typeb_x2 | at most 1.2 | 0.912 | ns | tt | 0.912 | 0.912 | met |
