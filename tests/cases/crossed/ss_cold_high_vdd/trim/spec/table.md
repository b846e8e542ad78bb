| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smaller of the positive and negative threshold spans | at least 120 | 206.23 | mV | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 206.23 | 206.23 | met on the schematic |
| largest threshold step between adjacent codes | at most 4 | 1.9389 | mV | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 1.9389 | 1.9389 | met on the schematic |
| largest threshold step between adjacent codes | at most 4 | 1.9389 | mV | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 1.9389 | 1.9389 | met on the schematic |
| largest threshold step between adjacent codes | at most 4 | 1.9389 | mV | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 1.9389 | 1.9389 | met on the schematic |
