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

RESULTS_TABLE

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
and `make signoff` runs `signoff run signoff/swetra.toml` at every corner. CI runs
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
