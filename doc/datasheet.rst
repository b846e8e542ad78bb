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

.. figure:: img/lane_eye_ss_hot.png

   Slicer-input eye of the transistor lane at ss_hot, symbols 32 to 180, from the CI
   sign-off run (schematic).

.. figure:: img/trim_transfer.png

   Slicer threshold against trim code on the transistor slicer at every corner, from the
   ``blocks`` bench of the CI sign-off run (schematic). The codes measured are every major
   carry of the binary magnitude, both ends and both sign crossings.

.. figure:: img/channel_loss.png

   Differential insertion and return loss of the channel model, from its generator.

Sense-amplifier delay
---------------------

The delay equation of the reference (T_SA = C·|Vthp|/I + τ·ln(ΔV/ΔV0), "Transceiver for
Differential Wave Pipe-Lined Serial Interconnect with Surfing", section III.B) predicts
22 to 37 ps for a 5 mV input, while the slicer resolves it in 6 to 8 ps
(``tsa_error_pct`` of +176 to +437 %). In this slicer the losing output reaches the latch
threshold on the common-mode fall of both outputs, within about 8 ps, before regeneration
has built much of a difference, whereas the equation assumes regeneration must build half
the supply. The first term alone, C·|Vthp|/I, is 1.3 to 1.9 ps, well inside its 10 ps
budget.

Doubled wire loads
------------------

Every local net carries 0.15 fF of estimated wire load, and the columns marked wire 2 are
the same runs with twice that load. The margins move as follows in the CI sign-off run
(schematic):

.. list-table::
   :header-rows: 1

   * - Margin
     - Wire 1
     - Wire 2
   * - worst eye height over the corners
     - 59.4 to 70.2 mV
     - 59.1 to 70.2 mV
   * - worst eye width over the corners
     - 46.5 to 50.5 ps
     - 46.6 to 50.5 ps
   * - window race at ss_hot (budget 45 ps)
     - 32.0 ps
     - 35.6 ps
   * - largest trim step at ss_hot (limit 4 mV)
     - 3.33 mV
     - 3.80 mV
   * - precharge margin before the next window, tt
     - 173 ps
     - 57 ps
   * - dout setup to ``clk2g``, worst corner (budget 100 ps)
     - 238.9 ps
     - 234.1 ps
   * - energy at tt
     - 0.044 pJ/bit
     - 0.045 pJ/bit

The trim step and the precharge margin move most. The precharge margin falls because the
outputs dip at the rise of ``cka`` as they share charge with the trim DAC's clocked nodes,
and they recover well before the next window opens.

Open items
----------

The figures below are not met, or not yet built, and stand on ``signoff/pending``:

* The kick of one bank on the next is 11.8 to 15.5 mV against its 3 mV budget (row
  ``kick``). The three attempts to reduce it are in ``doc/failures.rst``. The lane's eye
  includes the kick.
* The residual offset after trim needs the offset bench with the fixed-seed mismatch and
  the logic, neither built yet.
* The model agreement, cold training, wake and voltage margin at 1e-12 need the
  IBIS-AMI model and the logic.
* The input-referred noise is an estimate from the operating point, not a noise run. It is
  1.55 mV rms at tt and 1.86 mV rms at ss_hot, over the 1.5 mV budget, because the input
  integrates for only C·|Vthp|/I + τ, about 8 ps.
* The CTLE compresses the outer level by 9.9 % at ss_hot, about 12 mV against the 8 mV of
  the eye budget. The lane's eye of 62.3 mV at ss_hot includes it.
