| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential insertion loss of the channel model at 8 GHz | at least 7, at most 7.2 | 7.1 | dB | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 7.1 | 7.1 | met on the schematic |
| cold training to error-free, logic around the model of this corner | at most 50000 | 11907 | word clocks | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 11907 | 11907 | met on the schematic |
| wake from idle with retained codes, model | at most 2000 | 277 | word clocks | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 277 | 277 | met on the schematic (stretch) |
| estimated voltage margin at 1e-12, model, with the noise and jitter that it states | at least 0 | 14.775 | mV | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 14.775 | 14.775 | met on the schematic (stretch) |
| sizing equation for the sense-amplifier delay against simulation (reported) | no limit | -35.909 | % | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | -35.909 | -35.909 | measured on the schematic (stretch) |
| 5 mV decisions of either sign flipped by the largest opposite CTLE output, switched 10 to 50 ps into the window | at most 0 | 0 | decisions | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 0 | 0 | met on the schematic |
| disturbance of bank k+1 by bank k's evaluation and precharge, twelve slicers on the CTLE | at most 3 | 0.34211 | mV | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 0.34211 | 0.34211 | met on the schematic |
| window start to a held latch output, 5 mV input against the previous decision, 58 ps window | at most 45 | 27.587 | ps | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 27.587 | 27.587 | met on the schematic |
| model estimate of the margin at 1e-12 where the lane samples, at the CTLE code and setting that the logic trained on the model with the forwarded clock at the seeded skew, worst of three eyes, with the noise, jitter, offset and kick that the bench states | at least 10 | 14.775 | mV | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 14.775 | 14.775 | met on the schematic |
| bank 0's sampling instant at the setting that the logic trained on the model, forwarded clock at the seeded skew, from the best phase of the statistical eye at 1e-12 at the trained code | at most 8 | 5.9759 | ps | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 5.9759 | 5.9759 | met on the schematic |
| cold training with the eye search over every CTLE code, logic around the model of this corner, forwarded clock at the seeded skew | at most 15000 | 11907 | word clocks | ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0 | 11907 | 11907 | met on the schematic |
