| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access (transistors, extracted tile) | at most 8 | 4.0219 | ns | ss_1v08_125c | 4.0219 | 4.0219 | met on the schematic |
| hold SNM (schematic) | at least 150 | 213.56 | mV | ff_1v32_m40c temp=125 vdd=1.08 sample 47 | 213.56 | 374.18 | met on the schematic |
| a plain 6T cell flips (transistors) | at least 2 | 2 |  | tt_1v20_27c | 2 | 2 | met on the schematic |
| model's read access within 15 % (model) | at most 15 |  | % |  |  |  | not measured |
| QN's drains to S0's and S1's (layout) | at least 1.5 | 1.55 | um | tt_1v20_27c | 1.55 | 1.55 | met |
| critical charge of S0 (transistors) | no limit | 2000 | fC | tt_1v20_27c | 2000 | 2000 | measured on the schematic (stretch) |
