# Swetra

Swetra is a 16 GBd PAM4 receiver slice (32 Gb/s) for a die-to-die link across a package
substrate, designed on the ASAP7 predictive PDK at 0.7 V ± 5 % from 0 to 100 °C. It takes
the differential pad pair to 16 bits at 2 GHz: a 100 Ω termination, a source-degenerated
CTLE, twelve demultiplexing voltage-mode sense-amplifier slicers with current-steering
trims, SR latches, thermometer decoders and a 1:2 demux. It is a pre-layout design. Every
block is a hand-written ngspice subcircuit in `circuits/`.

```
 padp/padn ─► pad_term ─► ctle ─┬─► bank 0 (φ0·φ1): 3 × (slicer + trim_dac) ─► 3 × sr_latch ─► therm_dec ─┐
  100 Ω diff,   cal, code[2:0]  ├─► bank 1 (φ1·φ2)                                                        ├─► demux2 ─► dout[15:0], clk2g
  150 fF/side                   ├─► bank 2 (φ2·φ3)                                                        │    (2 GHz)
                                └─► bank 3 (φ3·φ0)                                                        ┘
 ck0..ck3 (4 GHz, 50 %) ─► clk_buf ×4 ─► banks, demux2
```

The slicer is the demultiplexing voltage-mode sense amplifier of "Transceiver for
Differential Wave Pipe-Lined Serial Interconnect with Surfing" (Bhaskar and Venkataramani,
section III.B). Its input pair drives the outputs of its cross-coupled inverters directly,
and its two series tail devices are gated by two adjacent quarter-rate phases, so bank k
evaluates only while phases k and k+1 are both high (a 62.5 ps window) and precharges for
the rest of the 250 ps period. Twelve such slicers demultiplex the 16 GBd stream by four
without a separate sample-and-hold or track-and-hold stage.

The logic (deserialiser, PRBS checker, training sequencer, registers) and the IBIS-AMI
model are not built yet. Until they are, the lane's CTLE code and trim codes come from a
search on the transistor blocks of the same corner, as the lane's output states.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone, which ran
`signoff run signoff/swetra.toml` (benches `blocks` and `lane`), and from ngspice on the
schematic netlists. No figure comes from a model or an extracted layout yet. The range
covers the four corners (tt, ss_hot, ss_cold, ff_cold); the full tables by corner, with
the doubled-wire-load runs, are in `doc/results.rst`. Rows marked as design-review
budgets are the project's own rows in `signoff/swetra.toml`; every other limit is the
specification's.

| Row | Limit | Result over the corners | Bench |
|---|---|---|---|
| PRBS7 Gray PAM4 through the channel, bit errors | 0, at tt and every corner | 0 errors in 320 bits (160 symbols) at every corner | lane |
| Worst eye height at the slicer input | ≥ 30 mV at the slow corners | 62.3 mV at ss_hot, 70.2 mV at ss_cold (59.4 to 70.2 mV over all) | lane |
| Worst eye width at the slicer input | ≥ 18.75 ps at the slow corners | 46.5 ps at ss_hot, 47.6 ps at ss_cold | lane |
| Energy (termination to clock buffers) | ≤ 0.6 pJ/bit at tt | 0.044 pJ/bit at tt (0.033 to 0.059 over the corners) | lane |
| Differential return loss, DC to 8 GHz | ≥ 10 dB | 12.3 to 15.4 dB | blocks |
| CTLE peaking at 8 GHz, code 7 | ≥ 5.5 dB at the slow corners | 7.8 dB at ss_hot, 8.6 dB at ss_cold | blocks |
| Channel loss at 8 GHz | 7.0 to 7.2 dB | 7.10 dB | blocks |
| Trim span, smaller side | ≥ 120 mV | 269 to 314 mV | blocks |
| Largest trim step | ≤ 4 mV | 2.4 to 3.3 mV | blocks |
| Bank-to-dout mapping, forced levels (design-review budget) | 0 bits off | 0 at every corner | lane |
| CTLE output with `cal` on, inner-level input (design-review budget) | ≤ 2 mV | 1.41 to 1.81 mV | blocks |
| Window race to a held latch, 58 ps window (design-review budget) | ≤ 45 ps at ss_hot | 32.0 ps | blocks |
| Kick on the next bank (design-review budget) | ≤ 3 mV | 11.8 to 15.5 mV, not met (`signoff/pending`) | blocks |
| Residual offset after trim | ≤ 10 mV | not built (offset bench) | — |
| Model agreement, training, wake, margin at 1e-12 | see the specification | not built (model and logic) | — |
| Lane CPU at one corner (budget, not a row of the specification) | ≤ 540 s | 343 to 357 s | lane |

The whole CI run took 638 s on 8 cores. The lane's CTLE code and trim words come from a
search on the transistor blocks of the same corner until the training logic exists. The
last line of that run was `SIGNOFF OPEN`: every failure is on `signoff/pending`, so the
slice is not signed off.

![Slicer-input eye of the transistor lane at ss_hot](doc/img/lane_eye_ss_hot.png)

## Quick start

The project needs these tools on the machine: `ngspice` (45, with the OSDI BSIM-CMG model
of the PDK in `$PDK_ROOT/asap7/models/osdi`), the ASAP7 PDK under `$PDK_ROOT`, Python 3.11
with `venv`, and `signoff`, the project's sign-off tool. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that
every failure is on `signoff/pending`.

Run the typical-corner transistor lane (it creates the Python environment on first use):

    make lane

Run the tests:

    make test

`make lane CORNER=ss_hot` runs another corner, `make blocks` runs the block benches alone,
`make signoff` runs `signoff run signoff/swetra.toml` at every corner, and `make results`
rewrites `doc/results.rst` and the plots from the last sign-off run. CI runs
`.ci/run`, which installs the Python packages in `.venv`, runs `make test`, then
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: `pad_term`, `ctle`, `slicer`, `trim_dac`, `sr_latch`, `therm_dec`, `demux2`, `clk_buf`, and the upper levels `slicer_bank` and `rx_afe` |
| `channel/` | generator of the coupled RLGC channel, the generated `channel.sp`, and its pulse check |
| `benches/` | ngspice decks and `swetra_bench.py`, whose commands `blocks` and `lane` are the sign-off benches |
| `swetra/` | PRBS, eye, energy, return-loss and peaking measurements and the ngspice runner |
| `signoff/` | `swetra.toml`, the copy of the locked limits, and `pending` |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | tests of the measurement code, the channel and the front-end bench |
