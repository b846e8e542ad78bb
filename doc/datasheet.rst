Swetra receiver slice datasheet
===============================

Swetra receives a 16 GBd PAM4 stream (32 Gb/s) across a package substrate and delivers it
as 16 bits at 2 GHz. It is a pre-layout design on the ASAP7 predictive PDK at 0.7 V ± 5 %
from 0 to 100 °C. Every figure in this datasheet comes from ngspice simulations of the
schematic netlists, and the tables name the bench that made each one. The IBIS-AMI model,
the logic and the layout are not built yet, so no figure comes from them.

Operation
---------

The far end drives the pads through the substrate channel. ``pad_term`` terminates each
pad in 50 Ω to a decoupled center tap and carries 150 fF of pad and ESD load per side. The
CTLE is a single SLVT differential pair with resistive loads and source degeneration, in
which a binary-weighted capacitor bank selected by ``code[2:0]`` sets the peaking. Its
outputs drive twelve slicers, three thresholds (lower, centre and upper) on each of four
banks.

Each slicer is a demultiplexing voltage-mode sense amplifier. Its input pair pulls the
outputs of its cross-coupled inverters directly, and its two series tails are gated by two
adjacent quarter-rate phases, so bank k evaluates from the rise of phase k+1 to the fall
of phase k and precharges for the rest of the 250 ps period. A current-steering DAC
(sign and 7-bit magnitude, binary weighted) draws extra current from one output during
evaluation and so sets the slicer's threshold. It draws no current outside the window.

A NAND SR latch holds each decision for a full period. The thermometer decoder of each
bank gives the Gray-coded pair (msb = centre, lsb = lower xor upper), and ``demux2`` samples
bank k on the rise of phase k, parks the first 4 GHz period and launches all 16 bits
together after the falling edge of ``clk2g``. The logic captures ``dout`` on the rising
edge of ``clk2g``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``padp``, ``padn``
     - input
     - differential line input, DC coupled, 0.55 V common mode from the far end
   * - ``ck0`` to ``ck3``
     - input
     - 4 GHz phases, 50 % duty, rising at 0, 62.5, 125 and 187.5 ps
   * - ``ctle0`` to ``ctle2``
     - input
     - CTLE peaking code, 7 is the most peaking
   * - ``cal``
     - input
     - shorts the CTLE outputs for offset calibration
   * - ``b<k><lo|mid|hi><i>``
     - input
     - trim word of each slicer, bit 7 sign (1 raises the threshold), bits 6 to 0 magnitude
   * - ``dout0`` to ``dout15``
     - output
     - symbol j of a ``clk2g`` cycle on ``dout(2j)`` (msb) and ``dout(2j+1)`` (lsb)
   * - ``clk2g``
     - output
     - 2 GHz word clock, phase 0 divided by two
   * - ``vdd_ctle``, ``vdd_bank``, ``vdd_latch``, ``vdd_demux``, ``vdd_clk``, ``vss``
     - supply
     - separate supplies so that the energy can be split by block

Bit order
---------

The far end maps PRBS7 bits in pairs to Gray symbols, most significant bit first. Within
one ``clk2g`` cycle, symbol j (0 is the earliest) is decided by bank j mod 4 in the 4 GHz
period j div 4 of that cycle. The lane checks this mapping at every corner by forcing each
bank to its own level with end trim codes (figure ``bank_map_errors``).

Results
-------

The lane carries 160 symbols (320 bits) of PRBS7 in Gray-coded PAM4 through the channel
model, the pads and every transistor block, and compares the bits on ``dout`` with those
sent after a search of the latency only. A run of this length proves no low error rate,
and ngspice's devices are noiseless in a transient run. Until the training logic exists,
the CTLE code and the three trim words of every bank come from a search on the transistor
blocks of the same corner. The CTLE code is chosen by the eye of a superposed pulse
response, and each outer threshold is set midway between the medians of the two levels
beside it.

The eye height and width are measured on the differential slicer-input waveform, over the
symbols after the first 32, as the worst of the three eyes. The sampling instant is the
opening of bank 0's window (phase 1 at the slicers) against the centre of that eye.

.. include:: results.rst

Doubled wire loads
------------------

Every local net carries 0.15 fF of estimated wire load, and the columns marked wire 2 are
the same runs with twice that load. Compare each figure with its own corner's column to
see how it moves.

Open items
----------

The figures below are not met, or not yet built, and stand on ``signoff/pending``:

* The kick of one bank on the next exceeds its 3 mV budget (row ``kick``).
* The residual offset after trim needs the offset bench with the fixed-seed mismatch and
  the logic, neither built yet.
* The model agreement, cold training, wake and voltage margin at 1e-12 need the
  IBIS-AMI model and the logic.
* The input-noise figure is an estimate from the operating point, not a noise run.
