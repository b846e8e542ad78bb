# Swetra

Swetra is a 16 GBd PAM4 receiver slice (32 Gb/s) for a die-to-die link across a package
substrate, designed on the ASAP7 predictive PDK at 0.7 V ± 5 % from 0 to 100 °C. It takes
the differential pad pair to 16 bits at 2 GHz: a 100 Ω termination, a source-degenerated
CTLE, twelve demultiplexing voltage-mode sense-amplifier slicers with current-steering
trims, SR latches, thermometer decoders and a 1:2 demux. Synthesisable SystemVerilog
logic assembles the bits into a 64-bit word, checks PRBS7 and trains the slice, and a C++
IBIS-AMI model of the receiver carries each corner's block figures into system
simulation. It is a pre-layout design. Every block is a hand-written ngspice subcircuit
in `circuits/`.

```
 padp/padn ─► pad_term ─► ctle ─┬─► bank 0 (φ0·φ1): 3 × (slicer + trim_dac) ─► 3 × sr_latch ─► therm_dec ─┐
  100 Ω diff,   cal, code[2:0]  ├─► bank 1 (φ1·φ2)                                                        ├─► demux2 ─► dout[15:0], clk2g
  150 fF/side                   ├─► bank 2 (φ2·φ3)                                                        │    (2 GHz)
                                └─► bank 3 (φ3·φ0)                                                        ┘
 ck0..ck3 (4 GHz, 50 %) ─► clk_buf ×4 ─► banks, demux2

 dout, clk2g ─► rx_logic: rx_deser ─► word[63:0] (500 MHz) ─► rx_prbs, rx_train ─► cal, ctle_code, trim[95:0], trim_n[95:0]
                clk_ref ─► rx_regs (registers, clock_lost)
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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 1b168d2 on
2026-12-20 (8-core AMD EPYC, four sign-off runs at a time), which ran
`signoff run signoff/swetra.toml` with the benches `blocks`, `lane`, `offset`, `logic` and
`flow` and the four planted faults. Figures marked (model) come from the IBIS-AMI model of each
corner with the logic around it; every other figure is ngspice on the schematic netlists.
The `flow` rows come from OpenSTA on the routed logic with the parasitics that the
flow extracted; no figure of the analog slice comes from an extracted layout. The range covers the four corners (tt, ss_hot,
ss_cold, ff_cold); the tables by corner, with the doubled-wire runs, are in
`doc/results.rst` and `doc/wire_table.rst`. Rows marked as design-review budgets are the
project's own rows in `signoff/swetra.toml`; every other limit is the specification's.
The lane's twelve slicers carry the threshold mismatch of a named seed (11 mV sigma).

| Row | Limit | Result over the corners | Bench |
|---|---|---|---|
| PRBS7 Gray PAM4 through the channel, bit errors, with the slicer mismatch, on the codes that the logic trained on the model | 0, at tt and every corner | 0 errors in 272 bits (136 symbols) at every corner, and with doubled wire loads | lane |
| Worst eye height at the slicer input | ≥ 30 mV at the slow corners | 62.5 mV at ss_hot, 71.0 mV at ss_cold (61.2 to 71.0 mV over all) | lane |
| Worst eye width at the slicer input | ≥ 18.75 ps at the slow corners | 47.0 ps at ss_hot, 48.4 ps at ss_cold | lane |
| Residual slicer offset after trim, worst of twelve, fixed-seed mismatch | ≤ 10 mV | 1.79 to 2.81 mV (1.66 to 1.75 mV with doubled wire loads) | offset |
| Raw slicer offset before trim, worst of twelve (stretch row) | reported | 20.2 to 20.4 mV | offset |
| Energy (termination to clock buffers) | ≤ 0.6 pJ/bit at tt | 0.040 pJ/bit at tt (0.031 to 0.051 over the corners) | lane |
| Model against the transistor lane, worst-eye height over the lane's symbols | ≤ 20 % | 1.7 to 3.5 % (model 61.3 to 68.6 mV) | lane |
| Cold training to error-free (model) | ≤ 50,000 word clocks | 2211 at every corner | blocks |
| Wake with retained codes (model, stretch row) | ≤ 2000 word clocks | 278 at every corner | blocks |
| Voltage margin at 1e-12 (model, estimate, stretch row) | ≥ 0 mV | -1.4 mV at ss_hot and -0.01 mV at tt (not met), +2.7 mV at ff_cold, +4.6 mV at ss_cold | blocks |
| Logic bench around the model: failed cases, cases | 0 failures, ≥ 4 cases | 0 of 9 | logic |
| Unknown outputs after reset (Icarus) | 0 | 0 | logic |
| Differential return loss, DC to 8 GHz | ≥ 10 dB | 12.3 to 15.4 dB | blocks |
| CTLE peaking at 8 GHz, code 7 | ≥ 5.5 dB at the slow corners | 8.2 dB at ss_hot, 9.0 dB at ss_cold | blocks |
| Channel loss at 8 GHz | 7.0 to 7.2 dB | 7.10 dB | blocks |
| Trim span, smaller side | ≥ 120 mV | 221 to 254 mV | blocks |
| Largest trim step | ≤ 4 mV | 2.0 to 3.3 mV | blocks |
| Sense-amplifier equation against simulation (stretch row, no limit) | printed | -51 to -49 % | blocks |
| Bank-to-dout mapping, forced levels (design-review budget) | 0 bits off | 0 at every corner | lane |
| CTLE output with `cal` on, inner-level input (design-review budget) | ≤ 2 mV | 1.41 to 1.81 mV | blocks |
| Window race to a held latch, 58 ps window (design-review budget) | ≤ 45 ps at ss_hot | 33.3 ps | blocks |
| Kick on the next bank (design-review budget) | ≤ 3 mV | 0.13 to 0.23 mV | blocks |
| Decisions flipped by the largest opposite CTLE output (design-review budget) | 0 | 0 at every corner | blocks |
| Routed logic, worst setup slack at the slow and fast corners, 5 % derate | ≥ 0 ps | 79.6 ps (slow), 96.9 ps (fast) | flow |
| Routed logic, worst hold slack at the slow and fast corners, 5 % derate | ≥ 0 ps | 23.8 ps (slow), 18.0 ps (fast) | flow |
| On-chip variation derate of the flow's timing, early and late | ≥ 5 % | 5 % | flow |
| Detailed-routing violations | 0 | 0 | flow |
| Lane CPU at one corner (budget, stretch row) | ≤ 540 s | 484 to 518 s (390 to 442 s with doubled wire loads) | lane |

The last line of that run was `SIGNOFF PASS`: all 32 rows of the specification and of the
design review were met, and the four planted faults (trim sign lines swapped, trim
reference resistor a decade high, the sign-sign step of the adaptation reversed, and the
flow's derates left out) were each caught by their row. The stretch row of the margin at
1e-12 is printed as missed at ss_hot and tt and stays on `signoff/pending`, with the
crossed-corner items below.

The run took 2518 s of wall time. Its sign-off runs, planted faults included, used
10,220 CPU seconds (170 minutes), over the 150-minute budget: the flow bench alone took
3709 s (62 minutes) against the 10 minutes that the plan gave it, most of it in the
detailed router, and everything else took 6511 s (109 minutes). On two cores the
sign-off runs need at least 85 minutes of wall time, inside CI's 120 minutes; the
budget itself is not met. A second clean-clone run, of commit 2febe36 (the same design,
with the documents, the regenerated `.ami` file and `signoff/pending` of this run), also
ended in `SIGNOFF PASS` with the same figures, and used 11,171 CPU seconds (186
minutes), the flow bench 4074 s and the lane 475 to 504 s a corner, in 2769 s of wall
time; the same work varies by some 10 % with the load on the machine. The datasheet's Layout of the logic section and
`doc/failures.rst` give the analysis.

The blocks bench was also run outside CI at the eight crossed corners that the
specification's ranges allow (`make crossed`, `doc/crossed_corners.rst`, last run on the
circuits and logic of commit 1b168d2). The trim step
and the code-7 peaking missed there and were mended, and those cases are now rows of
`signoff/swetra.toml`. The cal residual (2.03 and 2.25 mV with slow devices and -15 %
passives), the margin at 1e-12 at three crossings at 100 °C, and the model's compression
fit with fast devices at 100 °C, the low supply and +15 % passives, where the bench stops,
stay on `signoff/pending`.

![Slicer-input eye of the transistor lane at ss_cold, the corner with the smallest eye](doc/img/lane_eye_ss_cold.png)

## Logic

`rtl/` holds synthesisable SystemVerilog, one module a file. `rx_deser` assembles four
`dout` transfers into a 64-bit word at 500 MHz, `rx_prbs` locks on the msb stream (itself
PRBS7) and counts errors on the whole word, `rx_train` trains the slice, `rx_phase` walks
the phase interpolator's setting `pi_setting`, `rx_regs` holds
the registers on `clk_ref` with an activity detector on `clk2g` (`clock_lost`), and
`rx_logic` is the top. Verilator's lint with -Wall reports nothing, and Yosys maps it to
6,872 generic cells (`make logic-lint`, 5,923 before the eye search was added). The pins and the full
register map are in `doc/datasheet.rst` (sections Logic and Bit order); the registers are:

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x00 | COMMAND | W | 0 train, 1 wake, 2 stop, 3 clear the error counts |
| 0x01 | STATUS | R | step, done, locked, time-out, clock_lost, busy, cal, step that timed out |
| 0x02 | RANGE_FLAGS | R | slicer out of trim range in calibration, bit 3·bank + level |
| 0x03 | END_FLAGS | R | adaptation reached an end code |
| 0x04 | ERRORS | R | whole-word bit errors while locked |
| 0x05 | MSB_ERRORS | R | errors of the msb stream |
| 0x06 | CTLE_CODE | RW | CTLE code |
| 0x07 | OUTER | RW | nominal outer threshold in trim steps (36) |
| 0x08 to 0x13 | TRIM_B0LO to TRIM_B3HI | RW | trim word of each slicer (sign and 7-bit magnitude) |
| 0x14 | PHASE | RW | interpolator setting, quadrant · 16 + weight; a write sets the target that the setting walks forward to |
| 0x15 | EYE | R, bit 4 RW | CTLE code chosen by the eye search, eye-search time-out flag, eye search on (bit 4, set after reset) |
| 0x16, 0x17 | EYE_RUNS_LOW, EYE_RUNS_HIGH | R | passing run in steps of CTLE codes 0 to 3 and 4 to 7, a byte each |

Training runs five steps after the train command, each with its own time-out in 500 MHz
word clocks, and ends in done or failed:

| Step | What it does | Time-out |
|---|---|---|
| calibration | `cal` shorts the CTLE outputs; every slicer is voted at both end codes (equal votes flag it out of range), then searched to its crossing | 8192 |
| eye search | centre slicers at their calibrated codes; for each CTLE code the setting is walked through the 16 weights of one UI and a weight passes with no msb error in 48 words; the code with the longest circular run of passing weights is kept and the setting is walked to the run's centre; skipped when EYE bit 4 is clear | 10000 |
| lock | `cal` released, outer slicers at their calibrated code ± OUTER, the checker locks; no code changes | 2048 |
| adaptation | sign-sign loops move each outer threshold to the midpoint of the medians of the two data levels beside it; a code at either end is flagged | 16384 |
| verify | 256 error-free words, then done | 8192 |

The setting only ever moves one step forward, once every eight word clocks, and 63 is
followed by 0. The logic's own clocks pass through the interpolator, and a forward step
lengthens one of their periods where a backward step would shorten one, so a target one
step back takes 63 steps. On the model at its .ami defaults, cold
training takes 11,850 word clocks, of which the eye search takes 8,090, and wake, which keeps
every code and the setting and repeats lock and verify, takes 278 (logic bench, `--mode train`).
If you clear EYE bit 4 before the train command, training skips the eye search and trains
the offsets and thresholds at the CTLE code and setting that you wrote, in 3,761 word
clocks on the model.
A slicer out of range makes calibration run to its time-out, sets the time-out flag and that
slicer's flag, and done never comes. When no CTLE code passes four weights in a row, the eye
search runs to its time-out and sets its own flag, and done never comes either.

![Cold training and wake of the logic around the model at tt](doc/img/training_trace_tt.png)

`flow/flow.py` takes `rx_logic` through the kit's stock OpenROAD-flow-scripts for asap7
(the `flow` bench, `make flow`): synthesis on the slow Liberty, repair at the slow and
fast corners together, routing, and then OpenSTA on the routed block with its extracted
parasitics, one corner a session, with the 5 % derate of `flow/rx_logic.sdc`. In the CI run
of 1b168d2 the routed block has 1898 flops and 11,264 other cells, fill, tap and tie cells aside, in 2018 µm² (38 %
of a 73 µm square core), no routing violation, and positive setup and hold slack at
both corners. The flow took 3709 CPU seconds of the run, 20 minutes of wall time on four
threads. With the eye search added (`rx_phase` and the larger
`rx_train`), a `flow` bench run of this branch routed the block in 1514 µm² (39 %) with no
routing violation, setup slack of 92.3 ps at the slow corner and 103.3 ps at the fast one,
and hold slack of 30.3 and 14.4 ps, in 4319 CPU seconds.

![rx_logic routed by OpenROAD-flow-scripts on asap7, CI run of 1b168d2](doc/img/rx_logic_routed.png)

## Model

`model/` holds the C++ IBIS-AMI receiver `swetra_rx.so` (built by `make model`, no
`-march=native`) with `swetra_rx.ibs` and `swetra_rx.ami`. AMI_Init applies the
termination and pad load, H = 2·Zin/(Zin + 100 Ω), and the CTLE at its code,
A·(1 + s/ωz)/((1 + s/ωp1)(1 + s/ωp2)), to the channel's impulse response. AMI_GetWave
adds the compression V_sat·tanh(v/V_sat) and samples with four banks of three slicers at
ck1 + clk_buf delay + aperture + the phase interpolator's shift + m·UI; each threshold is the trim transfer of the corner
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
the model and training on it, `make offset` runs the offset bench with the fixed-seed
mismatch, `make logic-bench` runs the logic bench and the reset test, `make flow` takes `rx_logic`
through OpenROAD-flow-scripts and times the routed block, `make crossed`
runs the blocks bench at the crossed corners outside CI and writes
`doc/crossed_corners.rst`,
`make signoff` runs `signoff run signoff/swetra.toml` at every corner, and
`make results RUN=<spec folder>` rewrites `doc/results.rst`, the plots and
`model/swetra_rx.ami` from a sign-off run. CI runs `.ci/run`, which installs what the
project uses, builds the model and the logic from source, runs `make test`, then
`signoff run` on every configuration in `signoff/` with at most four runs at a time,
prints the CPU of every bench run, their sum and the wall time, and prints
`signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: `pad_term`, `ctle`, `slicer`, `trim_dac`, `sr_latch`, `therm_dec`, `demux2`, `clk_buf`, and the upper levels `slicer_bank` and `rx_afe` |
| `channel/` | generator of the coupled RLGC channel, the generated `channel.sp`, its pulse check and its impulse response for the model |
| `benches/` | ngspice decks, `swetra_bench.py` (the sign-off commands `blocks`, `lane`, `offset` and `logic`), the offset, margin and crossed-corner scripts, the training driver and the Verilator bench of the logic in `benches/logic/` |
| `swetra/` | PRBS, eye, energy, return-loss and peaking measurements, the model fits, the peak-distortion analysis, the statistical eye, the AMI wrapper, the ngspice runner and the reader of the flow's reports |
| `rtl/` | SystemVerilog of the logic, one module a file |
| `flow/` | the flow bench of the logic: `flow.py`, its OpenROAD-flow-scripts configuration `config.mk`, the constraints `rx_logic.sdc`, the timing report `report.tcl` and the plot of the routed block |
| `model/` | the C++ IBIS-AMI model, its `.ibs` and `.ami` files, and the script that writes the `.ami` file |
| `signoff/` | `swetra.toml`, the copy of the locked limits, and `pending` |
| `doc/` | datasheet, design review, design failures, results tables and plots |
| `tests/` | tests of the measurement code, the channel, the model and the benches; `tests/cases/` holds inputs the project wrote and `tests/faults/` the planted faults |
