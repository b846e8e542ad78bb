| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| return_loss_wire2 | at least 10 | 12.322 | dB | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 12.322 | 12.322 | met on the schematic (stretch) |
| ctle_peaking_wire2 | at least 5.5 | 8.0915 | dB | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 8.0915 | 8.0915 | met on the schematic (stretch) |
| differential input return loss, worst from DC to 8 GHz, transistors | at least 10 | 12.322 | dB | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 12.322 | 12.322 | met on the schematic |
| gain at 8 GHz over DC at the maximum code, transistors | at least 5.5 | 8.0915 | dB | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 8.0915 | 8.0915 | met on the schematic |
| differential CTLE output with cal on and an inner-level input, worst of both signs | at most 2 | 0.92474 | mV | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 0.92474 | 0.92474 | met on the schematic |
| gain at 8 GHz over DC at code 7 of the model's CTLE, fitted to the same AC run; held to the specification's 5.5 dB at every corner, not only the slow ones, because the model carries every corner's CTLE into system simulation, and its fit reads 7.15 to 8.02 dB at the four corners | at least 5.5 | 8.1063 | dB | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 8.1063 | 8.1063 | met on the schematic |
| gain at 8 GHz over DC at the maximum code, transistors | at least 5.5 | 8.0915 | dB | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 8.0915 | 8.0915 | met on the schematic |
