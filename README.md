# Swetra

Swetra is a 16 GBd PAM4 receiver slice (32 Gb/s) for a die-to-die link across a package
substrate, designed on the ASAP7 predictive PDK at 0.7 V ± 5 % from 0 to 100 °C. It takes
the differential pad pair to 16 bits at 2 GHz: a 100 Ω termination, a source-degenerated
CTLE, twelve demultiplexing voltage-mode sense-amplifier slicers with current-steering
trims, SR latches, thermometer decoders and a 1:2 demux, with a phase interpolator on
each forwarded clock phase. Synthesisable SystemVerilog logic assembles the bits into a
64-bit word, checks PRBS7 and trains the slice (offsets, thresholds, and with its eye
search the CTLE code and the sampling phase), and a C++
IBIS-AMI model of the receiver carries each corner's block figures into system
simulation. It is a pre-layout design. Every block is a hand-written ngspice subcircuit
in `circuits/`.

```
 padp/padn ─► pad_term ─► ctle ─┬─► bank 0 (φ0·φ1): 3 × (slicer + trim_dac) ─► 3 × sr_latch ─► therm_dec ─┐
  100 Ω diff,   cal, code[2:0]  ├─► bank 1 (φ1·φ2)                                                        ├─► demux2 ─► dout[15:0], clk2g
  150 fF/side                   ├─► bank 2 (φ2·φ3)                                                        │    (2 GHz)
                                └─► bank 3 (φ3·φ0)                                                        ┘
 ck0..ck3 (4 GHz, 50 %) ─► phase_interp ×4 (pi_setting[5:0]) ─► clk_buf ×4 ─┬─► banks, demux2
                                                                            └─► clk_toggle ×4 ─► tog0..tog3 (2 GHz)

 dout, clk2g ─► rx_logic: rx_deser ─► word[63:0] (500 MHz) ─► rx_prbs, rx_train ─► rx_margin ─► cal, ctle_code, trim[95:0], trim_n[95:0]
                                                                   └► rx_phase ─► pi_setting[5:0]
     clk_ref, tog0..tog3 ─► rx_regs (registers, clock_lost and the stopped phase)
```

The slicer is the demultiplexing voltage-mode sense amplifier of "Transceiver for
Differential Wave Pipe-Lined Serial Interconnect with Surfing" (Bhaskar and Venkataramani,
section III.B). Its two series tail devices are gated by two adjacent quarter-rate
phases, so bank k evaluates only while phases k and k+1 are both high (a 62.5 ps window)
and precharges for the rest of the 250 ps period. Twelve such slicers demultiplex the
16 GBd stream by four without a separate sample-and-hold or track-and-hold stage. Unlike
the reference, whose input pair drives the outputs of the cross-coupled inverters
directly, the input pair here reaches them through two switches that open, with the pair's
tail, 9 to 12 ps into the window, because the direct version let a following symbol
reverse a small decision and kicked the next bank by 12 to 16 mV (see the datasheet).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 75eb98e on
2026-12-22, confined to two cores of an 8-core AMD EPYC (`taskset -c 0,1`, two sign-off
runs at a time, the flow on one thread), which ran `signoff run signoff/swetra.toml`
with the benches `flow`, `lane`, `blocks`,
`frontend`, `trim`, `offset`, `interp` and `logic` and the five planted faults. Figures
marked (model) come from the IBIS-AMI model of each corner with the logic around it, and
every other figure is ngspice on the schematic netlists. The `flow` rows come from
OpenSTA on the routed logic with the parasitics that the flow extracted. No figure of the
analog slice comes from an extracted layout. The range covers the four corners (tt,
ss_hot, ss_cold, ff_cold). The tables by corner are in `doc/results.rst`, and the
doubled-wire figures in `doc/wire_table.rst`. Rows marked as design-review budgets are
the project's own rows in `signoff/swetra.toml`, and every other limit is the
specification's. The lane's twelve slicers carry the threshold mismatch of a named seed
(11 mV sigma).

The lane runs on the codes that its own logic found. The bench measures the raw offsets
of its twelve slicers, the logic trains on the model of the same corner carrying them,
with its eye search on and the forwarded clock at the skew of a named seed (ck1 27.8 ps
after a symbol's mid-rise, which the logic is not told), and the transistor deck then
runs at the CTLE code, interpolator setting and trim words that came out. These were
code 3 at setting 12 at tt, code 3 at setting 7 at ss_hot, code 2 at setting 7 at
ss_cold and code 4 at setting 0 at ff_cold. No bench picks a code or places a clock
phase of its own.

| Row | Limit | Result over the corners | Bench |
|---|---|---|---|
| PRBS7 Gray PAM4 through the channel, bit errors, on the code, setting and trims that the logic trained on the model | 0, at tt and every corner | 0 errors in 272 bits (136 symbols) at every corner, and with doubled wire loads | lane |
| Worst eye height at the slicer input | ≥ 30 mV at the slow corners | 67.5 mV at ss_hot, 62.9 mV at ss_cold (62.9 to 68.4 mV over all) | lane |
| Worst eye width at the slicer input | ≥ 18.75 ps at the slow corners | 43.5 ps at ss_hot, 43.7 ps at ss_cold | lane |
| Residual slicer offset after trim, worst of twelve, fixed-seed mismatch | ≤ 10 mV | 1.75 to 2.29 mV (1.63 to 2.39 mV with doubled wire loads) | offset |
| Raw slicer offset before trim, worst of twelve (stretch row) | reported | 20.3 to 20.4 mV | offset |
| Energy (termination to clock buffers and interpolators) | ≤ 0.6 pJ/bit at tt | 0.067 pJ/bit at tt (0.052 to 0.078 over the corners) | lane |
| Model against the transistor lane, worst-eye height over the lane's symbols | ≤ 20 % | 0.8 to 12.3 % (1.5 to 8.8 % with doubled wire loads) | lane |
| Phase toggles after clk_buf that stop (design-review budget) | 0 | 0 at every corner and wire load | lane |
| Cold training to error-free, with the eye search (model) | ≤ 50,000 word clocks | 11,891 to 12,514 | blocks |
| Cold training with the eye search (model, design-review budget) | ≤ 15,000 word clocks | 11,891 to 12,514 | blocks |
| Wake with retained codes and setting (model, stretch row) | ≤ 2000 word clocks | 277 to 278 | blocks |
| Voltage margin at 1e-12 at the trained code and setting (model, estimate, stretch row) | ≥ 0 mV | 8.6 mV at ss_hot to 11.7 mV at tt | blocks |
| Voltage margin at 1e-12 at the trained code and setting (model, estimate, design-review budget) | ≥ 10 mV | 8.6 mV at ss_hot, not met; 10.1 to 11.7 mV elsewhere | blocks |
| Trained sampling instant from the statistical eye's best phase (model, design-review budget) | within 8 ps | 4.9 to 7.6 ps | blocks |
| Worst margin at 1e-12 over eight spread skews (model, design-review budget) | ≥ 10 mV | 6.8 mV at ss_hot and 9.9 mV at ff_cold, not met; 11.4 and 11.5 mV at ss_cold and tt | blocks |
| Worst distance from the best phase over the same skews (model, design-review budget) | within 8 ps | 8.6 to 14.9 ps, not met | blocks |
| Longest cold training over the same skews (model, design-review budget) | ≤ 15,000 word clocks | 12,370 to 12,634 | blocks |
| Logic bench around the model: failed cases, cases | 0 failures, ≥ 4 cases | 0 of 26 | logic |
| Unknown outputs after reset (Icarus) | 0 | 0 | logic |
| Differential return loss, DC to 8 GHz | ≥ 10 dB | 12.3 to 15.3 dB | frontend |
| CTLE peaking at 8 GHz, code 7 | ≥ 5.5 dB at the slow corners | 7.1 dB at ss_hot, 8.0 dB at ss_cold | frontend |
| Model's CTLE peaking at 8 GHz, code 7, fitted to the same AC run (design-review budget) | ≥ 5.5 dB at every corner | 7.15 to 8.02 dB | frontend |
| CTLE output with `cal` on, inner-level input (design-review budget) | ≤ 2 mV | 0.85 to 1.07 mV | frontend |
| Channel loss at 8 GHz | 7.0 to 7.2 dB | 7.10 dB | blocks |
| Trim span, smaller side | ≥ 120 mV | 203 to 275 mV | trim |
| Largest trim step | ≤ 4 mV | 1.9 to 3.1 mV | trim |
| Trim step and code-7 peaking at the crossings once mended (design-review budget) | ≤ 4 mV, ≥ 5.5 dB | 3.38 and 3.53 mV, 5.66 dB | trim, frontend |
| Sense-amplifier equation with its integration term against simulation (stretch row, no limit) | printed | -8.1 to -0.4 % | blocks |
| Bank-to-dout mapping, forced levels (design-review budget) | 0 bits off | 0 at every corner | lane |
| Window race to a held latch, 58 ps window (design-review budget) | ≤ 45 ps at ss_hot | 35.6 ps | blocks |
| Kick on the next bank (design-review budget) | ≤ 3 mV | 0.01 to 0.40 mV | blocks |
| Decisions flipped by the largest opposite CTLE output (design-review budget) | 0 | 0 at every corner | blocks |
| Interpolator, largest step of the walk (design-review budget) | ≤ 6 ps | 5.2 to 5.6 ps | interp |
| Interpolator, smallest step, monotonic (design-review budget) | ≥ 0.2 ps | 1.3 to 2.9 ps | interp |
| Interpolator, deviation from a straight line (design-review budget) | ≤ 5 ps | 1.7 to 3.4 ps | interp |
| Interpolator, shortest pulse after clk_buf during the walk (design-review budget) | ≥ 115 ps | 119.4 to 121.7 ps | interp |
| Duty after clk_buf over the walk (design-review budget) | 49 to 51 % | 49.2 to 50.7 % | interp |
| Routed logic, worst setup slack at the slow and fast corners, 5 % derate | ≥ 0 ps | 57.4 ps (slow), 107.5 ps (fast) | flow |
| Routed logic, worst hold slack at the slow and fast corners, 5 % derate | ≥ 0 ps | 32.8 ps (slow), 15.6 ps (fast) | flow |
| On-chip variation derate of the flow's timing, early and late | ≥ 5 % | 5 % | flow |
| Detailed-routing violations | 0 | 0 | flow |
| Lane CPU at one corner (budget, stretch row) | ≤ 500 s | 431 to 491 s, met (422 to 488 s with doubled wire loads) | lane |

The last line of that run was `SIGNOFF OPEN`, and `.ci/run` exited 0. The sign-off
passed 43 of its 46 items, and the three that failed are on `signoff/pending`. The margin
at 1e-12 where the lane samples at ss_hot is 8.6 mV against the 10 mV of the design-review
budget. The eye search now breaks a tie in run length by the depth of the probe at each
tied code's centre, and at ss_hot it keeps code 3 at setting 23 instead of code 2. Code 3
peaks at 10.3 mV but holds 10 mV over about 1.5 ps, less than one interpolator step. Over
eight skews spread over the period, the worst trained margin is 6.8 mV at ss_hot and
9.9 mV at ff_cold, and the worst distance from the best phase 8.6 to 14.9 ps, against
10 mV and 8 ps. At ff_cold the bathtub of the kept code is flat within 1 mV over about
20 ps, so the search lands on its flat side, 10 mV or more from the edge. A search that
ranked every code by its probe depth was tried four times and raised the margins at
ss_hot, but it broke the seeded distance at ff_cold, which is met, so it was not kept.
The datasheet gives the analysis (Margin at the trained code and setting). Every row that
was met before is still met, on the bench that now carries it. The five planted faults
(trim sign lines swapped, CTLE capacitor unit a decade low, the sign-sign step of the
adaptation reversed, the flow's derates left out, and the interpolator's weight bits
reversed) were each caught by their row (5 of 5).

On its two cores the run took 4673 s of wall time (78 minutes), within the 100 minutes
that revision 4 allows a 2-core machine and CI's 120. Its sign-off runs, planted faults,
their builds and `signoff` itself included, used 8990 CPU seconds (149 minutes), within
the 150-minute budget with one minute to spare. Against the budget table of revision 4,
the flow took 3253 s in its one run against 2400 s (1,220 flops, against 2606 s for
1,059 in the run of commit 3c426d1), and the five planted faults' bench runs 479 s
against 300 s, and both stay printed as unmet in the CI log with their attempts in
`doc/failures.rst`. Every other run was within its budget: the eight lanes took 422 to
491 s (3641 s in all), the four blocks runs 154 to 170 s, the nine frontend runs 9 to
14 s, the six trim runs 25 to 42 s, the eight offset runs 45 to 54 s, the four
interpolator runs 42 to 52 s and the logic 18 s. A run's CPU on this machine moves by up
to a quarter from one CI run to the next (`doc/failures.rst`, CPU of the sign-off runs).

Two make targets run the `blocks` bench outside CI, last on commit 72469db, whose
circuits and logic are those of the run above. `make wire2` runs it at the four corners
with doubled wire loads, and its kick, race, hold, training and margin are in
`doc/wire_table.rst`. The race rises to 38.8 ps at ss_hot, no decision flips, the kick
stays under 0.7 mV, and the margin at 1e-12 at the trained point is 8.7 mV at ss_hot and
10.2 to 14.0 mV elsewhere. At ff_cold the trained instant lands 14.0 ps from the best
phase, outside the 8 ps of the design-review budget, with 10.6 mV of margin. `make
crossed` runs `blocks`, `frontend` and `trim` at the eight crossed corners that the
specification's ranges allow (`doc/crossed_corners.rst`). The cal residual, the trim
step, the code-7 peaking and the model's compression fit hold at every crossing, and
training completes at every one. At the trained point the margin at 1e-12 holds 10.5 to
14.7 mV at four crossings, but 3.9 to 6.8 mV at four at 100 °C, and the trained instant
lands 8.1 to 11.4 ps from the best phase at four fast crossings. These figures stand on
`signoff/pending`.

![Slicer-input eye of the transistor lane at ss_cold, the corner with the smallest eye](doc/img/lane_eye_ss_cold.png)

## Logic

`rtl/` holds synthesisable SystemVerilog, one module a file. `rx_deser` assembles four
`dout` transfers into a 64-bit word at 500 MHz, `rx_prbs` locks on the msb stream (itself
PRBS7) and counts errors on the whole word, `rx_train` trains the slice, `rx_phase` walks
the phase interpolator's setting `pi_setting`, `rx_margin` runs the host's margin
command round the trained point, `rx_regs` holds the registers on `clk_ref` with an
activity detector on `clk2g` and on the ÷2 toggle of each phase (`clock_lost`), and
`rx_logic` is the top. Verilator's lint with -Wall reports nothing, and Yosys maps it to
7,967 generic cells with 1,220 flops (`make logic-lint`), of which the margin command
and the phase monitors take 127 and the eye search's ranking of tied codes 34. A register read crosses one byte instead of two copies of
the whole status, and the checker keeps the PRBS7 state instead of two words of history,
which took the logic from 1,709 flops to 1,059 before margining. The pins and the
full register map are in `doc/datasheet.rst` (sections Logic and Bit order). The registers
are:

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x00 | COMMAND | W | 0 train, 1 wake, 2 stop, 3 clear the error counts, 4 margin command |
| 0x01 | STATUS | R | step, done, locked, time-out, clock_lost, busy, cal, step that timed out, stale, the stopped phases and clk2g (bits 16 to 20) |
| 0x02 | RANGE_FLAGS | R | slicer out of trim range in calibration, bit 3·bank + level |
| 0x03 | END_FLAGS | R | adaptation reached an end code |
| 0x04 | ERRORS | R | whole-word bit errors while locked |
| 0x05 | MSB_ERRORS | R | errors of the msb stream |
| 0x06 | CTLE_CODE | RW | CTLE code |
| 0x07 | OUTER | RW | nominal outer threshold in trim steps (36) |
| 0x08 to 0x13 | TRIM_B0LO to TRIM_B3HI | RW | trim word of each slicer (sign and 7-bit magnitude) |
| 0x14 | PHASE | RW | interpolator setting, quadrant · 16 + weight; a write sets the target that the setting walks forward to |
| 0x15 | EYE | R, bits 7:4 RW | CTLE code chosen by the eye search, eye-search time-out flag, eye search on (bit 4, set after reset), probe depth in pairs of trim words (bits 7:5, 4 after reset) |
| 0x16, 0x17 | EYE_RUNS_LOW, EYE_RUNS_HIGH | R | passing run in steps of CTLE codes 0 to 3 and 4 to 7, a byte each |
| 0x18 | MARGIN_DEPTH | RW | probe depth of the margin command in trim words, two's complement |
| 0x19 | MARGIN_WORDS | RW | words judged at each step, in units of 16 |
| 0x1A | MARGIN_STATUS | R | running, done, refused, clamped |
| 0x1B | MARGIN_MASK | R | pass of each of the 16 steps of the last margin command |

A read asks for one byte (`reg_addr`, `reg_byte`, a one-cycle `reg_read`) and is answered
from `clk_word` with `reg_ready`. Byte 0 of a wider register captures the whole of it, so
its other bytes read as one value. When the receive clocks stop, a read is answered after
63 `clk_ref` cycles from a `clk_ref` copy of the training state and flags, with the stale
bit of STATUS set.

Training runs five steps after the train command, each with its own time-out in 500 MHz
word clocks, and ends in done or failed:

| Step | What it does | Time-out |
|---|---|---|
| calibration | `cal` shorts the CTLE outputs; every slicer is voted at both end codes (equal votes flag it out of range), then searched to its crossing | 8192 |
| eye search | centre slicers probed 8 trim words above (banks 0 and 2) and below (banks 1 and 3) their calibrated codes; for each CTLE code the setting is walked through the 16 weights of one UI and a weight passes with no msb error in 48 words; the code with the longest circular run of passing weights is kept, codes tied in run length are ranked by the deepest probe that passes at their run's centre (the lower code on a further tie), and the setting is walked to the kept run's centre; searched once more without the probe when no code has a run of four; skipped when EYE bit 4 is clear | 18000 |
| lock | `cal` released, outer slicers at their calibrated code ± OUTER, the checker locks; no code changes | 2048 |
| adaptation | sign-sign loops move each outer threshold to the midpoint of the medians of the two data levels beside it; a code at either end is flagged | 8192 |
| verify | 256 error-free words, then done | 8192 |

With the link stopped after training, the margin command walks the setting through the
16 steps of one UI from the trained point with the four centre slicers moved by
MARGIN_DEPTH, judges each step on MARGIN_WORDS words and leaves MARGIN_MASK. A pass bounds
the worst centre slicer at 3/(8N) per decision for N words. The probe is applied only while
the command runs and never enters the codes, so wake finds the trained point. The
datasheet's Margining section gives the sequence and the scan on the model against the
counts that the model expects.

The setting only ever moves one step forward, once every eight word clocks, and 63 is
followed by 0. The interpolator hands a quadrant over safely only upward, so a target one
step back takes 63 steps. A step can shorten one period of the logic's own clocks,
depending on where in their cycle it lands. On the model at its .ami defaults, cold
training takes 12,514 word clocks, of which the eye search takes 8,754 with the ranking of
its tied codes, and wake, which keeps every code and the setting and repeats lock and
verify, takes 278 (logic bench at tt on commit 7cb5918, outside CI). In the CI run of
75eb98e cold training took 11,891 to 12,514 word clocks on the model of each corner
(`blocks`).
If you clear EYE bit 4 before the train command, training skips the eye search and trains
the offsets and thresholds at the CTLE code and setting that you wrote, in 3,762 word
clocks on the model.
A slicer out of range makes calibration run to its time-out, sets the time-out flag and that
slicer's flag, and done never comes. When no CTLE code passes four weights in a row, the eye
search runs to its time-out and sets its own flag, and done never comes either.

![Cold training and wake of the logic around the model at tt](doc/img/training_trace_tt.png)

`flow/flow.py` takes `rx_logic` through the kit's stock OpenROAD-flow-scripts for asap7
(the `flow` bench, `make flow`): synthesis on the slow Liberty, repair at the slow and
fast corners together, routing, and then OpenSTA on the routed block with its extracted
parasitics, one corner a session, with the 5 % derate of `flow/rx_logic.sdc`. Flops
whose every bit is written before it is read have no reset, and the detailed router
reuses the access points found before global routing. Placement pads each cell by two
sites, and detailed placement by one, which spreads the pins for the router. In the CI
run of 3c426d1 the routed block has 1059 flops and 6499 other cells, fill, tap and tie
cells aside, in 1114 µm² (38 % of a 54 µm square core), no routing violation, and 77.6
and 107.1 ps of setup slack and 34.7 and 17.0 ps of hold slack at the slow and fast
corners. The flow took 2606 CPU seconds on one thread, 2046 s of them in the detailed
router, against the 2400 s of revision 4, not met (`doc/failures.rst`, Flow of the
smaller logic against its 2,400 s).

![rx_logic routed by OpenROAD-flow-scripts on asap7, CI run of 3c426d1](doc/img/rx_logic_routed.png)

## Model

`model/` holds the C++ IBIS-AMI receiver `swetra_rx.so` (built by `make model`, no
`-march=native`) with `swetra_rx.ibs` and `swetra_rx.ami`. AMI_Init applies the
termination and pad load, H = 2·Zin/(Zin + 100 Ω), and the CTLE at its code,
A·(1 + s/ωz)/((1 + s/ωp1)(1 + s/ωp2)), to the channel's impulse response. AMI_GetWave
adds the compression, a soft limiter v/(1 + |v/V_sat|^(2p))^(1/(2p)) with a fitted knee p,
and samples with four banks of three slicers at ck1 + clk_buf delay + aperture + the phase
interpolator's shift + m·UI; each threshold is the trim transfer of the corner
at the slicer's word plus its offset, with the kick of the previous bank for one UI, and
each data sample is scaled by the dip that the evaluating bank's own charge leaves at its
sampling instant (`sample_gain`). The
poles, zero and gain are fitted to the transistor AC response of the same corner, the
compression to its DC sweep, and the trim transfer, aperture, kick, noise estimate,
sampling gain and clk_buf delay come from the same corner's block runs. `model/make_ami.py` writes the
`.ami` file with the tt values of a sign-off run as defaults. The datasheet's Receiver
model section lists every parameter and its source.

## Quick start

The project needs these tools on the machine: `ngspice` (45, with the OSDI BSIM-CMG model
of the PDK in `$PDK_ROOT/asap7/models/osdi`), the ASAP7 PDK under `$PDK_ROOT`, Python 3.11
with `venv`, `g++`, `make`, Verilator and Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` when it is unset), and `signoff`,
the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that every failure is on `signoff/pending`.

Build the model and the logic bench, then run the typical-corner transistor lane (it
creates the Python environment on first use):

    make build
    make lane

Run the tests:

    make test

`make lane CORNER=ss_hot` runs another corner, `make blocks` runs the block benches,
the model and training on it, `make frontend` runs the pad and CTLE runs with the
model's fit of the CTLE, `make trim` runs one slicer's trim transfer, `make interp` walks
the phase interpolator through its 64 settings, `make offset` runs the offset bench with
the fixed-seed mismatch, `make logic-bench` runs the logic bench and the reset test, and
`make flow` takes `rx_logic` through OpenROAD-flow-scripts and times the routed block.
Two sweeps run outside CI and keep each run's exit status beside its log. `make wire2`
runs the blocks bench at the four corners with doubled wire loads, and `make crossed`
runs the blocks, frontend and trim benches at the crossed corners and writes
`doc/crossed_corners.rst`. `make signoff` runs `signoff run signoff/swetra.toml` at
every corner, and `make results RUN=<spec folder>` rewrites `doc/results.rst`,
`doc/wire_table.rst` (from that run and `make wire2`), the plots and
`model/swetra_rx.ami` from a sign-off run.

CI runs `.ci/run`, which installs what the project uses, builds the model and the logic
from source, runs `make test`, then `signoff run` on every configuration in `signoff/`.
It keeps the threads in flight at or under the machine's cores: the flow takes up to
four threads (half the cores, at least one), and the other runs fill the rest. It prints
the CPU of every bench run against its budget, the sum by bench, the CPU of the planted
faults, the whole sum, the wall time that two cores would need at least, the wall time
of the run and `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: `pad_term`, `ctle`, `slicer`, `trim_dac`, `sr_latch`, `therm_dec`, `demux2`, `clk_buf`, `phase_interp`, `clk_toggle`, and the upper levels `slicer_bank` and `rx_afe` |
| `channel/` | generator of the coupled RLGC channel, the generated `channel.sp`, its pulse check and its impulse response for the model |
| `benches/` | ngspice decks, `swetra_bench.py` (the sign-off commands `blocks`, `frontend`, `trim`, `lane`, `interp`, `offset` and `logic`), the interpolator, offset, margin and crossed-corner scripts, the training driver and the Verilator bench of the logic in `benches/logic/` |
| `swetra/` | PRBS, eye, energy, return-loss and peaking measurements, the model fits, the peak-distortion analysis, the statistical eye, the AMI wrapper, the ngspice runner and the reader of the flow's reports |
| `rtl/` | SystemVerilog of the logic, one module a file |
| `flow/` | the flow bench of the logic: `flow.py`, its OpenROAD-flow-scripts configuration `config.mk`, the constraints `rx_logic.sdc`, the timing report `report.tcl` and the plot of the routed block |
| `model/` | the C++ IBIS-AMI model, its `.ibs` and `.ami` files, and the script that writes the `.ami` file |
| `signoff/` | `swetra.toml`, the copy of the locked limits, and `pending` |
| `doc/` | datasheet, design review, design failures, results tables and plots |
| `tests/` | tests of the measurement code, the channel, the model and the benches; `tests/cases/` holds inputs the project wrote and `tests/faults/` the planted faults |
