Swetra receiver slice datasheet
===============================

Swetra receives a 16 GBd PAM4 stream (32 Gb/s) across a package substrate and delivers it
as 16 bits at 2 GHz, which its logic assembles into a 64-bit word at 500 MHz. It is a
pre-layout design on the ASAP7 predictive PDK at 0.7 V ± 5 % from 0 to 100 °C. The analog
figures in this datasheet come from ngspice simulations of the schematic netlists, and the
training, wake and peak-distortion figures come from the IBIS-AMI model of each corner
with the logic around it. Every table names the bench that made its figures and says
which of the two it is. No analog block is drawn, so no figure of the slice comes from an
extracted layout. The logic's timing comes from its routed layout with the parasitics
that the flow extracted. The CI sign-off run named in the tables and figures is
``.ci/run`` on a clean clone of commit 75eb98e on 2026-12-22, confined to two cores of
an 8-core AMD EPYC (two sign-off runs at a time, the flow on one thread). Its last line was
``SIGNOFF OPEN``: 43 of the 46 items of the sign-off passed, the three that failed stand
on ``signoff/pending``, and the five planted faults were caught.

Operation
---------

The far end drives the pads through the substrate channel. ``pad_term`` terminates each
pad in 50 Ω to a decoupled center tap and carries 150 fF of pad and ESD load per side. The
CTLE is a single SLVT differential pair with resistive loads and source degeneration, in
which a binary-weighted capacitor bank selected by ``code[2:0]`` sets the peaking. Its
outputs drive twelve slicers, three thresholds (lower, centre and upper) on each of four
banks.

Each slicer is a demultiplexing voltage-mode sense amplifier after "Transceiver for
Differential Wave Pipe-Lined Serial Interconnect with Surfing" (section III.B). Its two
series tails are gated by two adjacent quarter-rate phases, so bank k evaluates from the
rise of phase k+1 to the fall of phase k and precharges for the rest of the 250 ps period.
In the reference the input pair drives the outputs of the cross-coupled inverters directly
for the whole window. Here the pair reaches the outputs through two switches, which act as
cascodes while they are closed. Three inverters from the later phase open them, and switch
the pair's own tail off, 9 to 12 ps after the window opens, so the cross-coupled pair then
regenerates alone. This departs from the reference for two reasons that the direct
version showed at every corner. A large symbol that followed a small decision later in
the window reversed it (2 to 6 of 12 decisions flipped in the hold bench), and the pair's
channel charge, released as the window closed, kicked the next bank by 11.8 to 15.5 mV.
With the switches no decision flips and the kick stays below 1 mV (see Hold against the
following symbol, and the design failures). The input pair has 20 fins for a low
input-referred noise, and the switches 30 fins, so that little of their own noise reaches
the outputs. A current-steering DAC (sign and 7-bit magnitude, binary weighted) draws
extra current from one output until the same cut and so sets the slicer's threshold. It
draws no current outside the window.

The two outputs of each slicer are read through an inverter each into a NOR latch, which
holds the decision for a full period. The thermometer decoder of each bank gives the Gray-coded pair (msb = centre,
lsb = lower xor upper), and ``demux2`` samples bank k on the rise of phase k, parks the
first 4 GHz period and launches all 16 bits together after the falling edge of ``clk2g``.
The logic captures ``dout`` on the rising edge of ``clk2g``, trains the slice and checks
its data.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Voltage
     - Function
   * - ``padp``, ``padn``
     - input
     - 0.43 to 0.67 V (0.55 V common mode, at most 0.45 Vppd differential)
     - differential line input, DC coupled, common mode from the far end
   * - ``ck0`` to ``ck3``
     - input
     - 0 to the supply, 10 ps edges through 100 Ω
     - 4 GHz phases, 50 % duty, rising at 0, 62.5, 125 and 187.5 ps
   * - ``ctle0`` to ``ctle2``
     - input
     - 0 or the supply, static
     - CTLE peaking code, 7 is the most peaking
   * - ``cal``
     - input
     - 0 or the supply, static during a decision
     - shorts the CTLE outputs for offset calibration
   * - ``b<k><lo|mid|hi><i>``
     - input
     - 0 or the supply, static during a decision
     - trim word of each slicer, bit 7 sign (1 raises the threshold), bits 6 to 0 magnitude
   * - ``b<k><lo|mid|hi>b<i>``
     - input
     - 0 or the supply, static during a decision
     - complement of each trim bit, from ``trim_n`` of the logic
   * - ``dout0`` to ``dout15``
     - output
     - 0 to ``vdd_demux``
     - symbol j of a ``clk2g`` cycle on ``dout(2j)`` (msb) and ``dout(2j+1)`` (lsb)
   * - ``clk2g``
     - output
     - 0 to ``vdd_demux``
     - 2 GHz word clock, phase 0 divided by two
   * - ``tog0`` to ``tog3``
     - output
     - 0 to ``vdd_demux``
     - phase k after its clock buffer divided by two (2 GHz), for the logic's clock-loss
       detector
   * - ``pi_q1``, ``pi_q0``, ``pi_w3`` to ``pi_w0``
     - input
     - 0 or the supply, one forward step at a time
     - interpolator setting from ``pi_setting`` of the logic (quadrant and weight)
   * - ``vdd_ctle``, ``vdd_bank``, ``vdd_latch``, ``vdd_demux``, ``vdd_clk``, ``vdd_pi``, ``vss``
     - supply
     - 0.665 to 0.735 V against ``vss``
     - separate supplies so that the energy can be split by block

``rx_afe`` also takes the parameters ``mismatch_b<k><lo|mid|hi>``, the threshold shift in
volts of each slicer's input device (0 by default). The benches set them to the
fixed-seed mismatch described under Slicer offset.

Bit order
---------

The far end maps PRBS7 bits in pairs to Gray symbols, most significant bit first. Within
one ``clk2g`` cycle, symbol j (0 is the earliest) is decided by bank j mod 4 in the 4 GHz
period j div 4 of that cycle. The lane checks this mapping at every corner by forcing each
bank to its own level with end trim codes (figure ``bank_map_errors``).

Phase interpolator
------------------

Four ``phase_interp`` instances sit between the ck pins and the clock buffers, and share
one 6-bit setting from the logic (quadrant in bits 5:4, weight in bits 3:0). Instance k
takes the pins in the order ck_k to ck_k+3, so at quadrant q it mixes ck_k+q and
ck_k+q+1. Each pin is slew-limited by 5 kΩ and 8 fF to a near-sine, so that a weighted sum
of two adjacent phases moves its crossing evenly. Pass gates on the quadrant bits pick the
leading and trailing phase, and two sets of binary-weighted inverter units (1, 2, 4 and 8
fins and one fixed unit) drive the mixing node, 16 − weight units from the leading phase
and weight units from the trailing one. The mixing node carries 20 fF, so the two sides
charge it over about one phase step, which keeps the blend straight at ff_cold. An
inverter squares the mixing node for ``clk_buf``. Its pull-up is 5 SLVT fins and its
pull-down 3 SLVT fins beside 2 LVT fins, so that it switches near half the supply, where
the duty over the weights is flattest, and its threshold moves little over the corners.
``clk_buf``'s first stage has an LVT pull-up of 5 fins against a pull-down of 6, and its
output stage 24 fins up against 45 down, which centres the duty on 50 % at every
corner. The weight bits reach the switches
through 5 kΩ and a capacitor trimmed to each bit's gate load, about 10 ps after the
quadrant selects, so at a quadrant change the leading side has left its old phase before
it takes 15 more units, and the four bits arrive together. At weight 15 the leading side holds only its fixed unit, so the next step
hands the trailing phase whole to the next quadrant's leading side. The trailing side's
selects follow the quadrant bits through 30 kΩ and 2 fF, so that both sides carry the
same phase while the weights move, and the step stays a step. That holds for steps
upward only, which is why the logic walks the setting forward only.

Each instance has 57 transistors. A quadrant is exactly one UI, because its ends are two
of the forwarded phases, and the 64 settings cover the 250 ps period. Past setting 63
the next step is setting 0, one step later, and every bank then samples four symbols
later, which the deserialiser and the checker see only as latency.

.. list-table:: Phase interpolator ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``cka`` to ``ckd``
     - input
     - four forwarded phases, ck_k to ck_k+3
   * - ``q1``, ``q0``
     - input
     - quadrant, static CMOS level, changed only by a forward step
   * - ``w3`` to ``w0``
     - input
     - weight of the trailing phase, static CMOS level
   * - ``ckout``
     - output
     - interpolated phase to ``clk_buf``
   * - ``vdd``, ``vss``
     - supply
     - ``vdd_pi`` of ``rx_afe``

The ``interp`` bench walks phase 0's interpolator, loaded by its clock buffer and one
bank's clock gates, through every setting and back to 0, with the setting pins switched
by flop-like edges. Each setting holds two periods (four after a quadrant change, whose
edges settle more slowly) and is measured in the last period of its hold, and every
change falls at the same point of the bench period, so the changes meet every point of
the output cycle as the outputs move round it. The four instances are one circuit on
rotated pins, so they run together at one setting only, which checks their wiring. The energy counts the ``vdd_pi`` supply and the charge that a driver of the
ck pins supplies to the four.

.. list-table:: Phase interpolator walked while clocked, ``interp`` bench of the CI sign-off run (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Budget
   * - largest step (ps)
     - 5.31
     - 5.17
     - 5.43
     - 5.63
     - at most 6
   * - smallest step (ps)
     - 2.90
     - 1.31
     - 2.70
     - 2.85
     - at least 0.2
   * - deviation from a straight line (ps)
     - 1.72
     - 2.96
     - 2.35
     - 3.39
     - at most 5
   * - range of the 64 steps (ps)
     - 250.0
     - 249.9
     - 250.0
     - 250.0
     - 250
   * - four outputs against 62.5 ps spacing (ps)
     - 0.002
     - 0.016
     - 0.010
     - 0.000
     - at most 1
   * - duty after clk_buf, furthest from 50 % (%)
     - 50.52
     - 49.22
     - 49.24
     - 50.66
     - 49 to 51
   * - shortest high or low pulse during the walk (ps)
     - 121.7
     - 119.4
     - 120.9
     - 121.1
     - at least 115
   * - energy of the four, supply and ck pins (pJ/bit)
     - 0.0235
     - 0.0195
     - 0.0182
     - 0.0296
     - at most 0.02

The interpolator meets its five rows at every corner. The largest step is 5.63 ps at
ff_cold, the walk is monotonic everywhere (smallest step 1.3 ps at ss_hot), the range is
one period within 0.1 ps, and the four outputs hold their spacing within 0.02 ps. The
duty after ``clk_buf`` stays within 49.2 and 50.7 % over the walk. The four draw
0.024 pJ/bit at tt and 0.030 pJ/bit at ff_cold against the plan's 0.02, mostly in
charging the 20 fF mixing node, and no row holds that figure. The bench measures the
shortest pulse only at the points of the output cycle where its setting changes fall.
A walk outside CI that put the quadrant changes half a period later left pulses of
105.7 to 114.0 ps at tt and ss_hot, under the 115 ps of the row. In the slice the
setting flops are clocked through the interpolator itself, so a change lands at one
point of the output cycle that the logic's clock path sets and that no bench measures.
This hazard is not mended, and it stands on ``signoff/pending``. The designs tried are
in the design failures (Phase interpolator).

.. figure:: img/interp_transfer.png

   Delay of phase 0's interpolator and clock buffer at each of 65 settings walked one step
   at a time while clocked, against a straight line of 3.91 ps a step, and each step, at
   every corner, from the ``interp`` bench of the CI sign-off run (schematic).

Jitter and supply sensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A bank's window opens on the rise of its phase after ``clk_buf``, so that rise is the
sampling edge, and its jitter from device noise is taken stage by stage. The stages are
the input filter of each pin, the mixer, the interpolator's output inverter and the two
inverters of ``clk_buf``. The noise deck ``interp_noise.sp`` holds the input of each
stage with a noiseless source, which a DC servo sets so that the stage's output sits at
half the supply, and runs ``.noise`` from 1 MHz to 1 THz on the Sparse solver, because
KLU gives no noise results. The servo's pole lies near 0.2 µHz, so it does not act on the
noise. Each stage's rms noise at its own node is divided by that node's slope in the walk,
taken as the chord from 0.4 to 0.6 of the supply on the edge that leads to the output's
rise, and the terms add in root-sum-square. The filters count by their share of the
blend, (16 − weight)/16 for the leading phase and weight/16 for the trailing one. The
jitter is evaluated at every setting of quadrant 0 and the first of quadrant 1, and the
worst of them is printed as ``interp_jitter_rms_ps``.

Note that each stage's noise is that of its frozen operating point at threshold. A stage
with high gain there (the output inverter most of all) shows more noise than an edge that
passes through that point in a few picoseconds can collect, so the figure is meant as an
upper estimate. It was not checked against a transient with seeded noise. Noise below
1 MHz is left out.

The share of the blend is a linear model. In a check at tt outside CI, 1 µA drawn from
one filter node (a 5.1 mV offset) delayed the output by 0.86 ps at weight 4 from the
leading filter and by 0.36 ps from the trailing one, where the shares give 0.74 and
0.25 ps, and by 0.14 and 0.94 ps at weight 12 against 0.25 and 0.74 ps. At weight 4, the
worst setting at tt, those sensitivities would raise the jitter by about 2 %.

The supply deck ``interp_supply.sp`` runs two interpolators with their buffers at weight 8
of quadrant 0, one with both ``vdd_pi`` and ``vdd_clk`` 10 mV above the corner's supply
and one 10 mV below, on the same bench phases. Each output rise is timed at half its own
supply in the fourth period, and ``interp_supply_ps_per_mv`` is the difference over 20 mV.
A positive figure means that a higher supply delays the rise. No supply noise is
budgeted, so this figure is printed for the supply network and is not in the
statistical eye.

.. list-table:: Jitter of phase_interp and clk_buf from device noise, and delay against their supply, ``interp`` bench run by ``signoff sim`` at each corner on commit 094412e, outside CI (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - rms jitter of the sampling edge, worst setting of quadrant 0 (ps)
     - 0.341
     - 0.477
     - 0.527
     - 0.302
   * - setting of the worst
     - 4
     - 14
     - 4
     - 5
   * - rms jitter, best setting of quadrant 0 (ps)
     - 0.291
     - 0.449
     - 0.465
     - 0.205
   * - leading phase's filter at the worst setting (ps)
     - 0.105
     - 0.023
     - 0.117
     - 0.080
   * - trailing phase's filter (ps)
     - 0.035
     - 0.160
     - 0.039
     - 0.036
   * - mixer (ps)
     - 0.249
     - 0.303
     - 0.442
     - 0.237
   * - output inverter (ps)
     - 0.182
     - 0.303
     - 0.231
     - 0.148
   * - ``clk_buf`` input stage (ps)
     - 0.073
     - 0.105
     - 0.088
     - 0.057
   * - ``clk_buf`` output stage (ps)
     - 0.059
     - 0.086
     - 0.077
     - 0.044
   * - delay per mV of the pair's supply (ps/mV)
     - +0.030
     - +0.091
     - +0.035
     - +0.019

The mixer and the output inverter carry most of the jitter. The mixing node ramps at
about 8 mV/ps at tt, and the output inverter sits at a high gain near its threshold. The
jitter is largest at ss_cold, 0.53 ps rms, and the ``blocks`` bench and the lane measure
it in their own quadrant runs, so the statistical eye of each run takes the figure of its
own corner (see Voltage margin at 1e-12).

Phase toggles
-------------

Each phase drives a ``clk_toggle`` after its clock buffer, beside ``demux2``. The toggle
divides its phase by two, so ``tog0`` to ``tog3`` run at 2 GHz while their phases run,
and the logic samples them on ``clk_ref`` to tell which phase has stopped. ``clk2g`` alone
cannot show this, because phase 0 mixes only two of the four pins at any setting, and a
stuck pin leaves ``clk2g`` running in 48 of the 64 settings.

The toggle is the master-slave divider of ``demux2`` in one-fin LVT devices. An inverter
makes the inverse clock from the phase itself, two clocked-inverter latches hold the
state, and a third inverter closes the loop and drives the pin. It has 12 transistors and
runs on ``vdd_demux``. Every phase carries the same load from it, two PMOS and two NMOS
gates of one fin, and it takes no other clock, so a phase that stops high or low stops
its own toggle only. The toggle has no reset and needs none, because the logic watches
only its rate. A loop of three inversions has no state that holds while its phase runs,
so from the all-zero start of a transient it toggles at every rise within two rises.

.. list-table:: clk_toggle ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ck``
     - input
     - phase k after its ``clk_buf``
   * - ``tog``
     - output
     - phase divided by two, to ``tog<k>`` of ``rx_afe``
   * - ``vdd``, ``vss``
     - supply
     - ``vdd_demux`` of ``rx_afe``

The ``lane`` bench counts the rises of each toggle from the first symbol to the end of its
transient and prints each toggle's mean period against 500 ps. A toggle counts as stopped
when a rise comes more than 25 ps off 500 ps after the one before, or when the run opens
or ends on a longer gap. The row ``toggles_stopped`` holds that count at 0 at every
corner, and ``toggles_stopped_wire2`` with doubled wire loads.

.. list-table:: Phase toggles in the transistor lane, ``signoff sim`` of the ``lane`` bench outside CI on the circuits of commit e640a21 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - tt, wire 2
   * - rises of each toggle from the first symbol
     - 20
     - 20
     - 20
     - 20
     - 20
   * - mean period of the four toggles (ps)
     - 499.998 to 500.001
     - 499.998 to 500.004
     - 499.997 to 500.003
     - 499.998 to 500.000
     - 499.998 to 500.002
   * - toggles stopped
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU of the transistor deck (s)
     - 296.8
     - 325.8
     - 392.5
     - 379.4
     - 372.7
   * - CPU of the bench (s)
     - 446.0
     - 456.8
     - 565.1
     - 526.5
     - 498.8

Every other lane row held in these runs except ``lane_cpu`` at ss_cold and ff_cold. The
machine carried a load of 3 to 8 on its 8 cores, and the decks took 12 to 16 % more
than in the CI sign-off run at those corners, of which the toggles account for about
3 % (see the design failures, Lane CPU against its 500 s). At tt, against the same
bench without toggles, the eye height moved from 68.32 to 68.43 mV, the model's
agreement from 2.82 to 2.66 %, and the energy from 0.0669 to 0.0672 pJ/bit, of which the
toggles draw 0.0002 from ``vdd_demux``.

The toggles add 48 transistors to the lane's 1,756 and no time points. Run side by side
with the same deck without toggles at tt, the transistor deck took 361.7 s against
352.7 s (2.5 % more), with 21,797 Newton iterations against 21,762 and 5,285 time points
in both (ngspice ``rusage all``, both decks run at once outside CI). At ff_cold the pair
took 394.1 s against 382.9 s (2.9 % more), with 22,002 iterations against 22,000. The
two lane benches at tt gave 296.8 s against 301.4 s for the same decks, and another
pair of the decks 347.0 s against 328.2 s, which is the noise of the shared machine.

In the ``blocks`` bench's buffer deck at tt the toggle adds 0.13 to 0.21 fF to a phase
load of about 19.5 fF, depending on which way it toggles at the measured rise. The duty
after ``clk_buf`` moves by less than 0.02 % and the insertion delay by 0.08 ps. The
``interp`` bench's lumped bank load does not carry the toggle. A walk outside CI with a
toggle added to that load gave a duty after ``clk_buf`` of 49.21 to 50.65 % over the
four corners, within 0.015 % of the CI sign-off run.

Logic
-----

``rx_logic`` runs on ``clk2g`` and on ``clk_ref``, the host's register clock, which does not
pass through the receive path. ``rx_deser`` captures ``dout`` and assembles four transfers
into the 64-bit word, the earliest in bits 15:0, and divides ``clk2g`` by four into
``clk_word`` (500 MHz). ``rx_prbs`` locks on the msb stream, which is itself PRBS7, and
predicts the lsb of symbol k from the msb of symbol k + 64, so once locked it knows the
level of every symbol and counts errors on the whole word. ``rx_train`` runs training on
``clk_word``, and ``rx_margin`` scans the eye round the trained point when you ask it to
(see Margining). ``rx_regs`` holds the register block on ``clk_ref`` with clock monitors
that set ``clock_lost`` when ``clk2g`` or any of the four phases stops. Writes cross to
``clk_word`` by a handshake, and each read crosses as a request that comes back as one
byte. ``rx_regs`` also keeps the training state and flags on ``clk_ref``, so you can still
read where training stopped with a lost phase 0.

.. list-table:: rx_logic pins
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``clk2g``, ``dout[15:0]``
     - input
     - word clock and bits of the slice, ``dout`` launched after the falling edge
   * - ``clk_ref``, ``rst_n``
     - input
     - register clock, at most 1 GHz (the rate that the flow times), and active-low reset.
       ``clock_lost`` works for any ``clk_ref`` from 8 MHz up
   * - ``phase_toggle[3:0]``
     - input
     - divide-by-two toggle of each phase after its ``clk_buf`` (2 GHz), from ``tog0`` to
       ``tog3`` of ``rx_afe``, for the clock monitors
   * - ``reg_addr[4:0]``, ``reg_byte[1:0]``, ``reg_wdata[7:0]``, ``reg_write``, ``reg_read``
     - input
     - register port on ``clk_ref``. A one-cycle ``reg_write`` writes ``reg_wdata`` to
       ``reg_addr``, and a one-cycle ``reg_read`` asks for byte ``reg_byte`` of ``reg_addr``
   * - ``reg_rdata[7:0]``, ``reg_ready``
     - output
     - the byte read, valid from the one-cycle ``reg_ready`` pulse until the next answer
   * - ``cal``, ``ctle_code[2:0]``, ``trim[95:0]``, ``trim_n[95:0]``
     - output
     - settings of the slice, trim word of slicer 3·bank + level in bits 8i+7 to 8i, and
       its complement for the trim DACs
   * - ``pi_setting[5:0]``
     - output
     - phase interpolator setting, quadrant in 5:4 and weight in 3:0, 0 after reset. It
       only ever steps forward by one (63 to 0 included), at most once every eight word
       clocks, straight from flops
   * - ``clk_word``, ``word[63:0]``
     - output
     - 500 MHz word clock and the received word
   * - ``done``, ``timeout``, ``locked``, ``clock_lost``, ``step[2:0]``, ``word_errors[6:0]``
     - output
     - training state and the errors of the last word

.. list-table:: Register map
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - COMMAND
     - W, reads 0
     - 0
     - 0 train, 1 wake, 2 stop (training or a margin command), 3 clear the error counts,
       4 margin command
   * - 0x01
     - STATUS
     - R
     - 0
     - 2:0 step (0 idle, 1 calibration, 2 lock, 3 adaptation, 4 verify, 5 done, 6 failed,
       7 eye search),
       3 done, 4 locked, 5 time-out, 6 clock_lost, 7 busy (a write still crossing), 8 cal,
       11:9 the step that timed out, 12 stale (a read since the last read of byte 1 was
       answered from ``clk_ref``), 19:16 phase 3 to 0 stopped, 20 ``clk2g`` stopped
   * - 0x02
     - RANGE_FLAGS
     - R
     - 0
     - 11:0 slicer out of trim range in calibration, bit 3·bank + level
   * - 0x03
     - END_FLAGS
     - R
     - 0
     - 11:0 adaptation reached an end code
   * - 0x04
     - ERRORS
     - R
     - 0
     - 31:0 whole-word bit errors while locked, cleared at lock, at done and by command,
       saturating
   * - 0x05
     - MSB_ERRORS
     - R
     - 0
     - 31:0 errors of the msb stream, same rules
   * - 0x06
     - CTLE_CODE
     - RW
     - 0
     - 2:0 CTLE code
   * - 0x07
     - OUTER
     - RW
     - 36
     - 6:0 nominal outer threshold in trim steps
   * - 0x08 to 0x13
     - TRIM_B0LO to TRIM_B3HI
     - RW
     - lower 0x23, centre 0x80, upper 0xA4
     - 7:0 trim word of slicer 3·bank + level (lower, centre, upper)
   * - 0x14
     - PHASE
     - RW
     - 0
     - 5:0 interpolator setting as it is now. A write sets the target, and the logic walks
       the setting forward to it, one step every eight word clocks, so a target one step
       back takes 63 steps
   * - 0x15
     - EYE
     - R, bits 7:4 RW
     - 0x90
     - 2:0 CTLE code chosen by the eye search, 3 eye-search time-out, 4 eye search on,
       7:5 probe depth in pairs of trim words (8 words after reset). Clear bit 4 before
       the train command to train at the CTLE code and setting that you have written
   * - 0x16
     - EYE_RUNS_LOW
     - R
     - 0
     - 4:0, 12:8, 20:16 and 28:24 passing run in steps of CTLE codes 0 to 3
   * - 0x17
     - EYE_RUNS_HIGH
     - R
     - 0
     - the same for CTLE codes 4 to 7
   * - 0x18
     - MARGIN_DEPTH
     - RW
     - 0
     - 7:0 probe depth of the margin command in trim words, two's complement (positive
       raises every centre threshold)
   * - 0x19
     - MARGIN_WORDS
     - RW
     - 3
     - 7:0 words judged at each step of the margin command, in units of 16 (0 stands for
       4096)
   * - 0x1A
     - MARGIN_STATUS
     - R
     - 0
     - 0 running, 1 done, 2 refused, 3 clamped
   * - 0x1B
     - MARGIN_MASK
     - R
     - 0
     - 15:0 pass of each step of the last margin command, bit s for step s

Byte n of a register holds its bits 8n + 7 to 8n, and a byte above the register's width
reads 0. Writes queue in order and cross to ``clk_word`` one at a time. Poll ``busy`` in
STATUS before you rely on a write.

To read a byte, set ``reg_addr`` and ``reg_byte``, pulse ``reg_read`` for one ``clk_ref``
cycle and hold both until ``reg_ready``. Make no other read or write in between. The
request crosses to ``clk_word``, which answers with the byte as it is then. With
``clk_ref`` at 105.6 MHz the answer comes 4 to 7 cycles after the cycle of ``reg_read``
(logic bench), and at 994 MHz 14 to 18 cycles after it (the same bench with a 1006 ps
``clk_ref`` period, run outside CI).

ERRORS, MSB_ERRORS, EYE_RUNS_LOW, EYE_RUNS_HIGH and MARGIN_MASK are wider than a byte.
Read byte 0 first: it captures the whole register on ``clk_word``, and bytes 1 to 3 are
then read from that capture, so a count that carries between your reads of two bytes still
reads as one value. These registers share one capture, so read the bytes of one register
before byte 0 of the next. Bytes 1 to 3 read 0 until a byte 0 has been read after reset.

When the receive clocks stop, ``clk_word`` no longer answers. A read that has no answer 63
``clk_ref`` cycles after ``reg_read`` is answered from ``clk_ref`` and sets the stale bit.
So is any read while ``clock_lost`` is set, or while the request of an earlier stale
answer is still out, and that one is answered at once. ``rx_regs`` keeps a ``clk_ref``
copy of the step, done, the time-out flag, the step that timed out, the eye-search
time-out flag and the range flags, and refreshes it by reading their bytes in turn
whenever you are not reading. A stale answer gives these bits from the copy, the bits that
``clk_ref`` holds itself (``clock_lost``, busy, the stopped clocks in STATUS byte 2, the
eye-search bit, the probe depth, MARGIN_DEPTH and MARGIN_WORDS) as they are, and 0 for
every other bit, including the codes. Read STATUS byte 1 after a group of reads. If the
stale bit is set, at least one of them came from ``clk_ref``, and a read of byte 1 that
``clk_word`` answers clears the bit.

Each of the four phases drives a divide-by-two toggle after its ``clk_buf``
(``phase_toggle``). ``rx_regs`` catches an edge of each toggle in a flop clocked by the
toggle, reads the flop through two ``clk_ref`` flops and then clears it, so the toggle is
never sampled directly and cannot alias into a steady level, whatever the ratio of the
clocks. ``clk2g`` is watched as before, through a toggle that changes every 64 word clocks.
A clock with no edge in a whole window of 1024 ``clk_ref`` cycles sets its bit in STATUS
byte 2 and ``clock_lost``, so a clock that stops is flagged 1024 to 2048 cycles later, and
its bit clears at its next edge. At a setting in quadrant q, the interpolator of phase i
mixes pins ``ck(q+i)`` and ``ck(q+i+1)`` (mod 4), so a stuck pin p stops phases p − q and
p − q − 1 (mod 4), and ``clk2g`` stops with phase 0. A lost ``ck0`` with the setting in
quadrant 1 therefore stops phases 2 and 3 and leaves ``clk2g`` running, and only the
phase bits show it.

Training
--------

You write the train command. Training runs five steps, each with its own time-out in word
clocks, and ends in done or failed. The logic chooses the CTLE code and the interpolator
setting itself, unless you turn the eye search off.

.. list-table:: Training sequence
   :header-rows: 1

   * - Step
     - What it does
     - Time-out (word clocks)
   * - calibration
     - ``cal`` shorts the CTLE outputs. The centre slicers are read on msb. The upper
       slicers are parked at full positive code so that lsb shows the lower slicers, and
       then the lower ones are parked at full negative code for the upper slicers. Each
       slicer is voted at both end codes first, and equal votes flag it out of range.
       Later votes are compared with the vote at the negative end, so a stuck partner
       only inverts the reference. A binary search over the signed code with 64
       decisions a step follows, then eight one-step tracking votes taken when every bank
       is near its crossing. Every searched slicer votes at once, and one shared adder
       then moves them one a word. The centre slicers are searched in both halves and
       take the midpoint, which cancels the kick of the parked neighbours.
     - 8192
   * - eye search
     - ``cal`` is released and the centre slicers are probed: banks 0 and 2 sit the probe
       depth above their calibrated codes and banks 1 and 3 as far below. For each
       CTLE code from 0 to 7, the setting is walked forward through 16 steps, one UI. At
       each step the logic waits for the setting to settle, lets the msb checker seed
       itself again, and counts msb errors over 48 words, and a step with no error passes.
       A step therefore passes only where the centre eye is open by the probe on both
       sides, which brings the error-free run of 48 words near the eye at 1e-12.
       Passes are kept by weight and scanned twice round, so a run of passing weights
       across the walk's start is found whole. The code with the longest run is kept.
       When codes tie, the setting is walked to the centre of each tied code's run, lowest
       code first, and the probe is raised one trim word a measurement of 48 words until
       that centre fails. The code that passes deepest is kept, the lower code on a tie.
       The setting is then walked on to the centre of the kept code's run with the centre
       slicers back at their calibrated codes. When no code has a run of four steps under
       the probe, the search runs once more without it, and that search does not rank
       ties. The step is skipped when bit 4 of EYE is clear.
     - 18,000
   * - lock
     - ``cal`` is released, each outer slicer starts at its calibrated code plus (upper)
       or minus (lower) OUTER, and the checker locks on the msb stream. No code changes.
     - 2048
   * - adaptation
     - Each outer slicer is moved by a sign-sign loop to the median of each data level
       beside its threshold (+1 and +3 for the upper slicer, -1 and -3 for the lower). The
       eight outer slicers share one loop and step in turn, one a word, with a rest word
       after each round of eight, so each slicer takes 128 steps a level. Without the rest,
       eight words are two symbols more than two PRBS7 periods, and a slicer's turns would
       meet only part of the pattern. The code is set to the average over the last 64 steps
       of both levels, the midpoint of the two medians, where the slicer's own offset
       cancels. A code that reaches either end sets its END_FLAGS bit.
     - 8192
   * - verify
     - The whole word must be error-free for 256 words, and then done is set.
     - 8192

The time-outs total 44,624 word clocks, under the 50,000 of cold training. When any
slicer is out of range, calibration runs to its time-out, sets the time-out flag and
that slicer's own flag, and training never reports done. When no CTLE code has a run of at
least four passing steps, with the probe and without it, the eye search runs to its time-out and sets the time-out flag
and its own flag in EYE, and training never reports done. The wake command keeps every
code, the CTLE code and the setting, and repeats only lock and verify.

When you know the channel, you can train only the offsets and thresholds. Write the CTLE
code and the setting, clear bit 4 of EYE, and write the train command. Training then goes
from calibration straight to lock, at the code and setting that you wrote, and changes
neither. Lock waits until the setting has arrived. The code field of EYE and both
EYE_RUNS registers then read 0, and the bit keeps its value for later train commands. On
the model at its .ami defaults, training at the code that the eye search would choose
takes 3,762 word clocks (logic bench).

The sign-off benches use both modes. The ``blocks`` bench trains with the eye search on
the model of its corner, with the forwarded clock at a skew drawn from seed 20263 that the
logic is not told, and prints the code, the setting, each code's run and the margin at
1e-12 where the trained setting samples. The transistor lane trains the same way on
its own slicers' raw offsets, at the same skew, and runs at the code, setting and trims
that came out (see Results). The eye search's choice does not yet hold the margin of
10 mV at 1e-12 at ss_hot (see Margin at the trained code and setting and Open items).

The logic's own clocks pass through the interpolator, so every change of the setting is a
walk of single forward steps, eight word clocks apart: the eye search, the move to the
centre, wake and a host write alike. The interpolator hands a quadrant over with a
delayed select that is safe only upward. A step can still shorten one period of ``clk2g``
and ``clk_word``, by an amount that depends on where in their cycle the change lands, so
logic clocked by ``clk_word`` must allow for one short period at each step. A walk runs
through 63 to 0 and takes up to 63 steps (504 word clocks). The eight word clocks flush the three words that the
deserialiser and the checker hold from the old setting, with room for the interpolators
and clk_buf to settle. On the model at its .ami defaults the eye search takes 8,754 word
clocks with the ranking of its tied codes and cold training 12,514 (logic bench at tt on
commit 7cb5918, outside CI), against a budget of 15,000. The walk to the centre and the lock vary by a few tens of word clocks with the
placement of the eye, and the other steps run their full schedules.

.. figure:: img/training_trace_tt.png

   Cold training, idle and wake of the logic around the model at tt, with the twelve
   slicer offsets of 11 mV sigma drawn from seed 20261 and the forwarded clock at the
   skew of seed 20263, from the ``blocks`` bench of the CI sign-off run (model). The
   positions are the signed trim codes, the middle panel shows the setting and the CTLE
   code as the eye search walks one UI at each code and then on to the centre of the
   widest run (code 3, setting 63), and the errors are the bit errors of each word and
   of the msb stream. Training is done at word clock 11,859, 11,826 after the command. After 1024 error-free words the far end stops sending for 2000 word clocks,
   which gives the single burst of errors as the line goes idle, and wake after it keeps
   every code and is done 278 word clocks after its command.

Margining
---------

The margin command measures the centre eye round the trained point with the link out of
service. It walks the interpolator setting forward through the 16 steps of one UI,
starting at the trained setting, with the four centre slicers moved by the depth in
MARGIN_DEPTH, all in the same direction. At each step it waits for the setting to settle,
reseeds the msb checker, leaves out the three words that follow, and judges the next N
words, where N is set by MARGIN_WORDS. A step passes when none of those words has an msb
error, and its pass goes to bit s of MARGIN_MASK. After step 15 the probe is removed, the
setting walks on to the trained setting, and done is set. A scan over several depths gives
a two-dimensional eye: the timing margin is the run of passing steps round step 0, and the
voltage margin is the deepest probe, each way, at which step 0 still passes.

To scan, you:

1. Train, and wait for done.
2. Write COMMAND bit 2 (stop), which takes the link out of service.
3. Write MARGIN_DEPTH and MARGIN_WORDS. Both are kept on ``clk_ref`` and ride with each
   margin command, so a write takes effect at the next command.
4. Write COMMAND bit 4, wait until busy clears in STATUS, and then read MARGIN_STATUS
   until running clears.
5. Read MARGIN_MASK, and repeat from step 3 for the next depth.
6. Write COMMAND bit 1 (wake) to return to service.

A command takes about 16 × N + 580 word clocks: N + 12 a step for the judged words, the
walk, the settle and the reseed, and 392 for the walk back. With N = 16, a command took
923 to 928 word clocks from the write of the command to the end seen by polling (case
``margin_scan`` of the ``logic`` bench run by ``signoff sim`` at tt on commit 4f03f76,
model at the .ami tt defaults).

The probe is applied between the codes of ``rx_train`` and the ``trim`` pins, and only
while a command runs. It is never written into the codes, so the TRIM registers read the
trained codes during a command, and wake finds every code, the CTLE code and the setting
as training left them. The probe is removed at once when the command ends, when you stop
it, when a train or wake command arrives, at reset, and when ``clock_lost`` is set. A
command that you stop or that meets clock loss ends without done, and the setting walks
back to the trained setting by itself. Do not write PHASE during a command, because the
walk starts from the setting that PHASE holds.

.. list-table:: MARGIN_STATUS after a margin command
   :header-rows: 1

   * - Bit
     - Meaning
   * - 0 running
     - the command is scanning, or walking back to the trained setting
   * - 1 done
     - all 16 steps were judged and the setting is back at the trained point
   * - 2 refused
     - the last command was refused and changed nothing
   * - 3 clamped
     - the depth took at least one centre code past a trim end during the command

A command is accepted only when the step is idle after a training or wake that reached
done. It is refused during training, in locked traffic (step done), after reset and after
a failed training. A refused command sets refused and leaves done, the mask and the link
as they were. A depth that takes a centre code past either end of the trim holds that
code at the end (0xFF or 0x7F) and sets clamped, and the code never wraps.

Scan against the model
~~~~~~~~~~~~~~~~~~~~~~

A step passes only when none of the four centre slicers makes an msb error in its N
words. Each centre slicer decides 8 msb symbols a word, so a pass bounds the error rate of
the worst of them at 3/(8N) per decision with 95 % confidence, which is 7.3e-4 for the
512 words a step of the ``blocks`` bench. A scan shows the eye at that rate. It does not
measure the margin at 1e-12, which comes from the statistical eye only (Voltage margin at
1e-12).

After the statistical eye, the ``blocks`` bench runs the logic bench in scan mode on the
model of its corner. The logic trains cold with the eye search, exactly as for the training
figures, the link is stopped, and a margin command runs at every depth from 16 trim words
above the trained centre codes to 16 below, 512 words a step. The bench counts the msb
errors of each step's judged words against the PRBS7 stream that it sent, at the alignment
with the fewest errors.

The bench then computes the model's expected count of every step. PRBS7 repeats every 127
symbols, and because 127 and 4 share no factor, each bank's centre slicer meets all 127
symbol contexts equally often. For each context and bank, the expectation takes the slicer
input that the model's pulse response gives at the bank's sampling instant at that
setting, compressed and scaled by ``sample_gain`` as in the model, and adds the kick of the
previous bank's expected decisions. It compares this input with the slicer's threshold,
which is the model's trim transfer at the trained word moved by the depth, with the
slicer's seeded offset. The model's noise (``noise_mv`` rms) enters as a Gaussian, so each
context has an error probability. The expected count of a step is the mean probability
over the contexts times 8 decisions a word times the words judged, summed over the four
banks. Like the measured count, it is taken at the alignment (the main cursor or one
beside it) that gives fewer errors.

A step whose expected count is at most 0.1 should pass. A step whose expected count is at
least 10 should fail, with a measured count within the spread of a Poisson count of that
mean. Steps between the two are not judged. The timing margin is the run of passing steps
each side of the trained step at depth 0, and in ps the interpolator's move over those
steps. The voltage margin is the deepest probe each way at which the trained step passes
at that depth and every smaller one, and in mV the smallest move of the four centre
thresholds to that depth. The model's margins are read the same
way from the steps whose expected count is below ln 2, where a pass is more likely than
not.

.. list-table:: Margin scan at the trained point against the model's expected counts, 512 words a step, ``blocks`` bench run by ``signoff sim`` at each corner on commit 75253d4 outside CI (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - CTLE code and setting scanned
     - 3, 12
     - 2, 8
     - 3, 7
     - 5, 0
   * - steps expected at most 0.1 errors, and of them failed
     - 290, 2
     - 159, 1
     - 278, 3
     - 276, 1
   * - errors expected over those steps
     - 0.68
     - 0.65
     - 0.45
     - 0.59
   * - steps expected at least 10 errors, and of them passed
     - 204, 0
     - 334, 0
     - 215, 0
     - 214, 0
   * - measured over expected count on those steps
     - 0.55 to 1.49
     - 0.61 to 1.24
     - 0.56 to 1.97
     - 0.61 to 1.65
   * - largest deviation on those steps, in units of the square root of the expected count
     - 2.1
     - 2.1
     - 3.1
     - 2.7
   * - timing margin before and after (steps)
     - 5, 6
     - 5, 3
     - 5, 6
     - 5, 6
   * - timing margin before and after (ps)
     - 17.1, 24.2
     - 19.8, 11.3
     - 18.7, 22.0
     - 16.9, 27.5
   * - voltage margin above and below (words)
     - 15, 15
     - 11, 11
     - 14, 14
     - 15, 12
   * - voltage margin above and below (mV)
     - 25.4, 26.9
     - 20.3, 21.6
     - 24.5, 25.7
     - 23.7, 19.5
   * - model's timing and voltage margins (steps, words)
     - 5, 6, 15, 15
     - 5, 4, 11, 11
     - 5, 6, 15, 14
     - 5, 6, 15, 13

The counts agree where many errors are expected, and the voltage margins agree with the
model's to a word or two. The steps that should pass failed more often than the model
expects: 7 of them, each with a single error, against 2.4 errors expected over all such
steps of the four corners, which has a chance of about 1 %. Six of the seven lie at the
edge of the eye, at a depth of 11 to 15 words or at the last steps of the walk, and one at
depth 0, step 4 at ss_hot (0.09 errors expected), which makes the measured timing margin
after the trained step 3 steps where the model's is 4. The model's expectation takes its
noise as a Gaussian of ``noise_mv`` and so reads the edge of the eye a little optimistic
at this rate. The statistical eye, which gives the margin at 1e-12, is not judged by this
comparison.

The figure shows the scan at ss_hot, the corner with the fewest passing steps, against
the model's expectation.

.. figure:: img/scan_ss_hot.png

   Margin scan at ss_hot (code 2, setting 8), logic on the model, ``blocks`` bench run by
   ``signoff sim`` on commit 75253d4 outside CI. Left: steps that passed (green squares),
   the measured msb errors of the others, and the model's expected counts of 0.1, ln 2
   and 10 (lines), with step 16 - k drawn at -k, since the walk covers one UI. Right:
   measured against expected count of every step.

Layout of the logic
-------------------

``rx_logic`` goes through the kit's stock OpenROAD-flow-scripts for the asap7 platform, from
synthesis to the routed and filled block, by the ``flow`` bench (``flow/flow.py`` with
``flow/config.mk`` and ``flow/rx_logic.sdc``). Synthesis maps onto the slow Liberty, and
timing repair sees the slow and the fast Liberty at once (``CORNERS = slow fast``), with a
10 ps margin on setup and hold. After routing, the bench reads the final database, its
extracted parasitics and its constraints into one OpenSTA session with both corners and
prints the worst setup and hold slack of each. It stops before placement when the
constraints hold no derate or leave a register without a clock, because the routed slacks
would then mean nothing. No GDS, database or report is kept in the project.

.. list-table:: Constraints of rx_logic
   :header-rows: 1

   * - Item
     - Constraint
     - Reason
   * - ``clk2g``
     - 500 ps
     - 2 GHz from the demux
   * - ``clk_word``
     - ``clk2g`` divided by four, on the divider flop's QN
     - the flop holds the clock inverted, so its QN drives the tree directly
   * - ``clk_ref``
     - 1000 ps
     - the fastest register clock that the block is timed for
   * - on-chip variation
     - derate 0.95 early and 1.05 late, cells and nets
     - the specification's 5 %
   * - ``dout[15:0]``
     - 400 ps (setup), 100 ps (hold) after ``clk2g``
     - the demux's 100 ps budget on each side
   * - register port
     - 200 ps in and out of ``clk_ref``
     - a fifth of the period outside
   * - word and status outputs
     - 400 ps of ``clk_word`` outside
     - a fifth of the period outside
   * - ``cal``, ``ctle_code``, ``trim``, ``trim_n``
     - 1000 ps of ``clk_word`` outside
     - the analog settles over many word clocks before the training reads its effect
   * - ``clk2g`` to ``clk_word``
     - setup over two ``clk2g`` cycles, hold against the next load
     - the word is loaded two ``clk2g`` cycles before ``clk_word`` rises and held for four
   * - ``clk_ref`` and the word side
     - at most 1000 ps, no hold check
     - handshakes. Each field is held from its request toggle until the acknowledge has
       crossed back through two flops
   * - ``rst_n``
     - false path
     - asserted at once and released in each domain by its own two-flop synchroniser
   * - ``phase_toggle[3:0]``
     - 500 ps each, at most 1000 ps to and from ``clk_ref``, no hold check
     - each toggle clocks one flop, which ``clk_ref`` reads through two flops and clears

The ``clk_word`` output is the forwarded word clock, and it is the one endpoint that the
constraints leave open.

The detailed router's CPU grows with the nets and pins of the block, so the logic keeps
no bit twice and none wider than it needs. ``rx_regs`` answers a read with one byte
instead of holding two copies of the whole status, ``rx_prbs`` keeps the PRBS7 state of
the msb stream instead of two words of history, and ``rx_train`` sizes its counters from
its time-outs and keeps its calibration tallies in bits that only adaptation uses.

.. list-table:: Flops of rx_logic by module (Yosys ``synth``, before and after the byte-wise read and the leaner checker and sequencer)
   :header-rows: 1

   * - Module
     - Before (commit 8f53702)
     - After
   * - ``rx_regs``
     - 748
     - 287
   * - ``rx_train``
     - 475
     - 407
   * - ``rx_prbs``
     - 340
     - 219
   * - ``rx_deser``
     - 131
     - 131
   * - ``rx_phase``
     - 9
     - 9
   * - reset synchronisers
     - 6
     - 6
   * - ``rx_logic``
     - 1,709
     - 1,059

.. list-table:: Routed rx_logic (``flow`` bench of the CI sign-off run, OpenSTA on the routed block with the flow's extracted parasitics)
   :header-rows: 1

   * - Figure
     - Slow corner (SS Liberty)
     - Fast corner (FF Liberty)
     - Limit
   * - worst setup slack, 5 % derate (ps)
     - 77.6
     - 107.1
     - at least 0
   * - worst hold slack, 5 % derate (ps)
     - 34.7
     - 17.0
     - at least 0
   * - detailed-routing violations
     - 0
     - 0
     - 0
   * - flops, other cells (fill, tap and tie aside)
     - 1059, 6499
     -
     - none
   * - cell area, core
     - 1114 µm² in 2963 µm² (38 %)
     -
     - none
   * - CPU of the bench, one thread
     - 2606 s: detailed route 2046 s, global route 138 s, clock tree 89 s, final report
       75 s, global placement 46 s, synthesis 32 s
     -
     - 2400 s in revision 4 of the plan, not met

The flow's CPU is over its budget, and it is the longest run of the sign-off. It took
3638 s in the CI run of commit 8f53702 with the larger logic. In runs outside CI the
byte-wise read brought it to 2675 s and the leaner checker and sequencer to 2610 s, and
the cell padding took 13 % off the flow beside an unpadded run at the same load. The detailed router's
first two passes take about 1,400 s whatever the flops (see the design failures, Flow of
the smaller logic against its 2,400 s). Most of it is the detailed router, whose first two passes
take about 2,500 CPU seconds whatever the number of instances, the die area and the
routing layers (four runs in the design failures). ``rx_train`` shares one arithmetic path
among the twelve slicers, the data-path flops have no reset, which left 794 tie cells
instead of 1,705, and the router reuses the access points found before global routing.
The flow keeps every flop of ``clk_word`` on its rising edge and routes on M2 to M5.

.. figure:: img/rx_logic_routed.png

   rx_logic routed by OpenROAD-flow-scripts on asap7, from the ``flow`` bench of the CI
   sign-off run (routed layout).

Receiver model
--------------

``model/swetra_rx.so`` is an IBIS-AMI receiver built from C++ by ``make model``, with
``model/swetra_rx.ibs`` and ``model/swetra_rx.ami``. It loads in pyibis-ami
(``pyibisami.ami.model.AMIModel``), and ``swetra/ami.py`` wraps AMI_Init and AMI_GetWave
for the benches. The same C++ classes run inside the Verilator bench of the logic, one
call a 2 GHz cycle. The model applies, to the channel's impulse response,

* the termination and pad load, H_term(s) = 2·Zin/(Zin + 100 Ω) with Zin = R_term in
  parallel with C_pad,
* the CTLE at its code, A·(1 + s/ωz)/((1 + s/ωp1)(1 + s/ωp2)), and
* a static compression, the soft limiter v/(1 + \|v/V_sat\|^(2p))^(1/(2p)) with the knee p,
  on waveforms only.

With ``cal`` asserted the slicers see the pad signal times ``cal_gain`` instead, which is
the leakage that ``cal_residual_mv`` measures. Sample m is taken at
ck1 + clk_buf delay + aperture + m·UI by bank m mod 4, moved by the phase interpolator. At
setting ``pi_setting`` = 16·q + w the instant moves by q·UI + d_w - d_0, where d_w is the
interpolator's delay at quadrant 0 and weight w, so a quadrant is exactly one UI. In the
logic bench the setting may move by one step a 2 GHz cycle, and a step across the wrap
from 63 to 0 moves the instant one step later, so every bank then samples four symbols on.
Each slicer decides against the
trim transfer of its word plus its offset, with Gaussian noise of ``noise_mv`` from a
fixed seed, and the kick of
the previous bank, ``kick_mv``·(ones - 1.5)/1.5, is added for one UI after each decision.
The trim transfer adds the bit currents of each sign's word and maps the sum to a
threshold through a cubic fitted to the corner's runs of ones (words 3, 7, and so on to
127), keeping every one of the 36 measured words exact. The reach of the trim scales with
the slicer's own offset, through a quadratic set by two slicers skewed by ±55 mV of
``delvtrand`` (``trim_gain_low``, ``trim_gain_high``). The data sample that a slicer
compares is ``sample_gain`` times the waveform. As a bank's window opens, its input pairs
draw charge from the CTLE outputs through their 330 Ω loads, and the slicer input dips by
5 to 10 % for a few picoseconds, just when the bank samples. The
waveform that AMI_GetWave returns is the CTLE output without the dip. With ``cal``
asserted the shorted outputs show no dip, and the gain is not applied.

.. list-table:: Model parameters and where each corner's value comes from
   :header-rows: 1

   * - Parameter
     - Source, at the same corner
   * - ``rterm_ohm``, ``cpad_ff``
     - fit of R in parallel with C to the input impedance of ``pad_term`` and the CTLE to
       8 GHz (``blocks``, front end)
   * - ``ctle_gain_c``, ``ctle_zero_ghz_c``, ``ctle_pole1_ghz_c``, ``ctle_pole2_ghz_c``
     - fit to the complex AC gain of the CTLE with twelve slicers at each code, weighted
       to 20 GHz and held within 0.5 dB to 16 GHz
   * - ``ctle_vsat_mv``, ``ctle_knee``
     - soft-limiter fit to the DC transfer at code 7, within 2 % of the output
   * - ``cal_gain``
     - ``cal_residual_mv`` over the 75 mV inner level
   * - ``trim_mv_w<word>``
     - the 36 thresholds of the trim bench: every major carry, the carries into 80 and 96,
       both ends and both sign crossings
   * - ``trim_gain_low_mv``, ``trim_gain_low``, ``trim_gain_high_mv``, ``trim_gain_high``
     - raw offset and trim reach of two slicers skewed by -55 and +55 mV of ``delvtrand``
   * - ``aperture_ps``
     - decision time of a step input, bisected, less the window opening
   * - ``kick_mv``
     - ``kick_signed_mv`` of the kick bench
   * - ``noise_mv``
     - ``noise_estimate_mv`` of the delay bench, an estimate from the operating point
   * - ``clk_insertion_ps``
     - clk_buf delay of phase 1 under its real load (the lane bench takes it from its own
       bank map, which runs the buffers in the whole lane), with the interpolator at
       setting 0 in front of it
   * - ``pi_delay_ps_w0`` to ``pi_delay_ps_w15``
     - delay from the ck pin to the clock buffer's output at quadrant 0 and each weight,
       from a walk of one quadrant and one step more, one step at a time, in the block runs
       of the same corner
   * - ``sample_gain``
     - slicer input at the aperture instant over its value just before the window opens,
       with a constant inner-level input at the pads and twelve slicers clocked on the
       CTLE at code 4, mean of the four banks (within 1 % of codes 0 and 7)
   * - ``ck_phase_ps``, ``ctle_code``, ``pi_setting``
     - the forwarded clock's skew of seed 20263, and the code and setting that the logic
       trained on the model of the same corner at that skew

The blocks bench prints every parameter as ``ami_<name>``, and ``model/make_ami.py``
writes the ``.ami`` file from the tt log of a sign-off run, with the tt values as the
defaults.

A peak-distortion analysis of the model's pulse response gives, for each CTLE code, the
worst height and width of the three eyes with the compression and the kick taken at their
worst. It plays sequences that PRBS7 never sends, so it is lower than the lane's eye and
is reported as a model figure beside it. No bench chooses a code or places a clock
phase. The ``blocks`` and ``lane`` benches take the CTLE code and the setting from the
logic's training on the model of their corner, with the forwarded clock at the skew of
seed 20263, and the statistical eye at 1e-12 of the trained code gives the margin where
the trained setting samples, with the best phase of the same eye beside it (see Voltage
margin at 1e-12).

The model is compared with the transistor lane like with like (R7). AMI_GetWave plays
exactly the lane's symbols from idle, through the same channel, at the lane's
forwarded-clock skew and its trained code, setting and trims, and the worst-eye height of its slicer-input waveform over the same symbols
(the first 32 left out) is compared with the lane's, as ``model_eye_error_pct``.

Results
-------

The lane carries 160 symbols of PRBS7 in Gray-coded PAM4 through the channel model, the
pads and every transistor block, and compares the bits of the first 136 symbols (272 bits,
more than one PRBS7 period) on ``dout`` with those sent after a search of the latency only.
A run of this length proves no low error rate, and ngspice's devices are noiseless in a
transient run. Each of the lane's twelve slicers carries the threshold mismatch of the
named seed (see Slicer offset below).

The lane runs on its own trained codes. The bench measures the raw offset of each of its
own slicers, and the logic trains on the model of the same corner carrying those
offsets, with its eye search on and the forwarded clock at the skew of seed 20263 (ck1
27.8 ps after a symbol's mid-rise). The transistor deck then runs at the CTLE code,
interpolator setting and twelve trim words that came out, with the same forwarded clock.
The lane prints its sampling instant (the window opening at the slicers plus the
aperture) against the centre of its measured waveform eye (``sample_offset_ps``) and
against the best phase of the model's statistical eye at 1e-12 at the trained code
(``sample_best_offset_ps``), and the model's margin at that instant.

.. list-table:: Trained point of the transistor lane, ``lane`` bench of the CI sign-off run
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - CTLE code trained on the model
     - 3
     - 3
     - 2
     - 4
   * - interpolator setting trained on the model
     - 12
     - 7
     - 7
     - 0
   * - sampling instant after the lane's own eye centre (ps, schematic)
     - -3.6
     - -0.1
     - -2.7
     - -4.7
   * - sampling instant after the statistical eye's best phase (ps, model)
     - +5.2
     - +7.2
     - -1.1
     - -16.5
   * - margin at 1e-12 at the lane's instant (mV, model estimate)
     - 11.70
     - 8.56
     - 13.83
     - 10.32

The lane samples within 4.7 ps of its own eye centre at every corner. At ff_cold it
trains code 4 at setting 0 and samples 16.5 ps before the statistical eye's best phase,
where the model still gives 10.3 mV. The ``blocks`` bench, whose offsets come from
another seed, trains code 5 there and lands 7.8 ps from the best phase (see Margin at
the trained code and setting).

The eye height and width are measured on the differential slicer-input waveform, over the
128 symbols after the first 32, as the worst of the three eyes.

.. include:: results.rst

.. figure:: img/lane_eye_ss_cold.png

   Slicer-input eye of the transistor lane at ss_cold, the corner with the smallest eye
   (63.5 mV), symbols 32 to 156, from the CI sign-off run (schematic). The notch in each
   symbol, and the overshoot after it, come from the charge that a bank draws from the
   CTLE outputs as its window opens. The sample is taken in the notch, and the model
   carries it as ``sample_gain``.

.. figure:: img/trim_transfer.png

   Slicer threshold against trim code on the transistor slicer at every corner, from the
   ``blocks`` bench of the CI sign-off run (schematic). The codes measured are every major
   carry of the binary magnitude, the carries into 80 and 96, both ends and both sign
   crossings.

.. figure:: img/channel_loss.png

   Differential insertion and return loss of the channel model, from its generator.

Sense-amplifier delay
---------------------

The reference sizes its sense amplifier with T_SA = C·\|Vthp\|/I + τ·ln(ΔV/ΔV0)
("Transceiver for Differential Wave Pipe-Lined Serial Interconnect with Surfing", section
III.B), in which the input pair integrates until the outputs have fallen by one PMOS
threshold and the latch regenerates from there. In this slicer the input pair drives the
outputs until the cut, and the cross-coupled pair regenerates alone only after it. The
delay from the window opening to an output difference ΔV is then::

    T_SA   = t_int + τ · ln(ΔV / ΔV_int)
    ΔV_int = (gm / I) · ΔV_in · (V_DD − V_bal)

t_int runs from the window opening (the later clock at half the supply) to the cut (the
slicer's cut node falling through half the supply), and the cut chain sets it. While the
pair integrates, its differential current gm·ΔV_in and the arm current I discharge the
same output capacitance, so the output difference grows in proportion to the common-mode
fall. By the cut the outputs have fallen close to V_bal, the level at which both settle
with the clocks high and the cut closed. gm and I are taken at the start of evaluation
with the outputs at the supply. τ is C/g of the latch alone with its outputs held at
V_bal and driven in antiphase, so that C contains the Miller capacitance of the
cross-coupled pair and g is its net negative conductance. ΔV is half the supply.

The delay bench reads the counterpart of each term from its own transient at a 5 mV
input, with the trim at code 0 and the latch on the outputs. The output difference and
the common-mode fall are read at the cut, and the simulated τ is the least-squares slope
of ln\|outp − outn\| from the cut to ΔV. The table comes from ``signoff sim
signoff/swetra.toml blocks`` at each corner on commit a3e4a78, wire 1 (schematic).

.. list-table:: Terms of the delay equation against simulation, 5 mV input
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - t_int, window to the cut, simulated (ps)
     - 9.9
     - 12.2
     - 11.2
     - 8.6
   * - V_DD − V_bal, equation (mV)
     - 496
     - 480
     - 486
     - 504
   * - common-mode fall at the cut, simulated (mV)
     - 484
     - 462
     - 461
     - 505
   * - gm/I at the start of evaluation (1/V)
     - 5.42
     - 4.94
     - 5.54
     - 5.67
   * - ΔV_int, equation (mV)
     - 13.4
     - 11.9
     - 13.5
     - 14.3
   * - output difference at the cut, simulated (mV)
     - 12.5
     - 8.2
     - 11.8
     - 16.9
   * - τ = C/g, equation (ps)
     - 2.69
     - 3.82
     - 3.03
     - 2.14
   * - τ fitted from the cut to ΔV, simulated (ps)
     - 2.76
     - 3.95
     - 3.15
     - 2.20
   * - τ·ln(ΔV/ΔV_int), equation (ps)
     - 8.8
     - 12.7
     - 9.7
     - 7.0
   * - cut to ΔV, simulated (ps)
     - 9.5
     - 15.0
     - 10.8
     - 7.0
   * - ΔV, half the supply (mV)
     - 350
     - 332
     - 332
     - 368
   * - T_SA, equation (ps)
     - 18.7
     - 24.9
     - 20.9
     - 15.6
   * - T_SA, window to ΔV, simulated (ps)
     - 19.4
     - 27.1
     - 22.0
     - 15.6
   * - ``tsa_error_pct``, equation against simulation
     - -3.5 %
     - -8.1 %
     - -5.1 %
     - -0.4 %
   * - window to q of the latch, simulated (ps)
     - 26.0
     - 36.1
     - 31.3
     - 20.5
   * - the reference's form (ps)
     - 11.3
     - 15.4
     - 12.7
     - 9.2
   * - the reference's form against simulation
     - -41.6 %
     - -43.1 %
     - -42.4 %
     - -41.3 %

The equation comes within 0.4 to 8.1 % of the simulated delay, where the reference's form
falls 41 to 43 % short. The reference's form starts regeneration from ΔV0 (4.1 to 6.3 mV)
less than 1 ps into the window, which leaves out the whole integration up to the cut. The
largest remaining error is at ss_hot, where ΔV_int is 45 % above the difference that the
outputs hold at the cut, which costs 1.4 ps of regeneration, and the fitted τ is 3 %
longer than C/g. The fit runs up to ΔV, where the latch leaves its small-signal range,
and it is 2 to 4 % longer than C/g at every corner. At a 50 mV input the equation gives 10.6 to
16.1 ps against 10.7 to 18.0 ps simulated (``tsa_error_50mv_pct``, -0.4 to -10.7 %).

The first term of the reference, C·\|Vthp\|/I, is 0.7 to 1.0 ps, well inside its 10 ps
budget. The path from the window opening to a held latch output (``race_ps``, 58 ps
window, previous decision opposite) is 35.6 ps at ss_hot against its 45 ps budget.

Hold against the following symbol
---------------------------------

A 5 mV decision of either sign must hold when the largest output that the CTLE delivers
at code 7 (its outer-level step with the overshoot, 281 to 342 mV over the corners, with
no channel in front of it) follows 10, 20, 30, 40 or 50 ps into the window. No decision
flips at any corner, with wire 1 or wire 2 (``hold_flips``, ``blocks`` bench of the CI
sign-off run, schematic), and q of a held 1 stays above 0.97 of the supply with wire 1
(0.91 at ss_hot with wire 2). Both outputs
dip below the input threshold of the latch's inverters for a few picoseconds at the start
of every evaluation, before the loser falls (``hold_margin_mv`` of -143 to -156 mV), and
the NOR latch settles to the input that stays high.

Slicer offset
-------------

Each slicer's threshold mismatch is a threshold shift (``delvtrand``) on one input
device, Ninp. The twelve shifts are normal draws of 11 mV sigma from the named seed
20261, in the order b0lo, b0mid, b0hi to b3hi, and the threshold moves by -1.00 mV per mV
of shift at every corner (``offset_per_vt``), so the stated sigma gives 11.0 mV of
threshold. The ``offset`` bench measures each slicer's raw offset on the transistors (its
threshold at the zero-magnitude word less that of a slicer without mismatch, bisected to
0.25 mV). The logic then runs its calibration around the model of the same corner,
which carries those raw offsets, the corner's trim transfer and its cal leakage
(``cal_residual_mv``), and the bench sets each transistor slicer to the word that the
logic found and measures its threshold again. The model's CTLE, pad and phase parameters
take the defaults of the ``.ami`` file in this bench, because calibration does not use
them. A second case forces the largest draw of each sign to ±36 mV of ``delvtrand``
(3.3 sigma, b0lo to +36 and b2hi to -36 mV), calibrates again on the model and measures
again only the slicers whose word moved. Each case prints the largest difference between
the residual on the transistors and the residual that the model predicts at the same
words.

.. list-table:: Slicer offset after calibration by the logic (``offset`` bench of the CI sign-off run, schematic)
   :header-rows: 1

   * - Figure
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Limit
   * - raw offset, worst of twelve (mV)
     - trim at +0, wire 1
     - 20.3
     - 20.3
     - 20.4
     - reported
   * - residual after calibration, worst of twelve (mV)
     - trim at the logic's word, wire 1
     - 1.75
     - 1.75
     - 2.29
     - at most 10
   * - residual after calibration, worst of twelve (mV)
     - wire 2
     - 1.63
     - 1.97
     - 2.39
     - at most 10 (stretch)
   * - residual of the forced slicers (mV)
     - ±36 mV of ``delvtrand``, wire 1 and 2
     - 0.24
     - 1.82
     - 1.86
     - none
   * - transistors against the model's residual, worst slicer (mV)
     - named seed, wire 1 and 2
     - 0.12
     - 0.12
     - 0.35
     - none
   * - the same with the forced slicers (mV)
     - wire 1 and 2
     - 0.12
     - 0.12
     - 0.59
     - none
   * - threshold shift per mV of ``delvtrand``
     - fit through the twelve slicers and zero
     - -1.002
     - -1.002
     - -0.999
     - none

At ss_hot, ss_cold and ff_cold the worst residual belongs to an outer slicer at its
calibrated word, which adaptation later moves to the midpoint of the medians beside it,
where its own offset cancels. The centre slicers keep their calibrated word. Their worst
residual is 1.75, 2.07, 2.02 and 1.92 mV at tt, ss_hot, ss_cold and ff_cold, within the
offset term of the margin at 1e-12 (1.94, 2.60, 2.03 and 1.81 mV) except at ff_cold,
where it is 0.11 mV over, which would take the trained margin there from 10.11 to about
10.0 mV. The model follows the transistors within the bench's 0.25 mV bisection, and
within 0.6 mV for a slicer beyond 3 sigma, against the 3.03 mV of the review's held-out
case. The figures of each slicer at each corner are in the results tables.

.. figure:: img/offset_ss_hot.png

   Raw offset and residual after calibration of the twelve slicers at ss_hot, from the
   ``offset`` bench of the CI sign-off run (schematic).

Voltage margin at 1e-12
-----------------------

The margin at 1e-12 is an estimate from the model, since a lane of a few hundred bits
proves no low error rate. The ``blocks`` bench builds a statistical eye from the model's
slicer-input pulse at its CTLE code: the cursors of every PAM4 level give the distribution
of the intersymbol interference at each phase, and the noise and jitter below are added.
Each level is compressed as in the model and scaled by ``sample_gain``, as the slicer
sees it. The margin is the distance from each slicer threshold (midway between the medians
of the two levels beside it, where the adaptation places it) to the nearer 1e-12 contour,
less the residual offset and the kick, worst of the three eyes. The bench builds the eye
at the CTLE code that the logic's eye search trained, takes ``margin_1e12_mv`` where the
trained setting samples and ``margin_1e12_best_mv`` at the eye's best phase (see Margin
at the trained code and setting). The project's row ``margin_1e12_at_phase`` holds the
first to at least 10 mV at every corner. The statistical eye takes these terms:

.. list-table:: Terms of the statistical eye
   :header-rows: 1

   * - Term
     - Value
     - Source
   * - slicer input-referred noise
     - 1.2 to 1.7 mV rms
     - ``.noise`` of one slicer at the start of evaluation (Sparse solver, KLU off),
       through a box window of twice the aperture
   * - CTLE output noise
     - 0.8 to 0.9 mV rms
     - ``.noise`` of the pad termination and CTLE at the model's code with twelve slicers,
       through the same window, and scaled by ``sample_gain`` at the slicer
   * - random jitter of the bench phases
     - 0.5 ps rms
     - stated assumption
   * - random jitter of the interpolator and ``clk_buf``
     - 0.30 to 0.53 ps rms
     - ``.noise`` of each stage over its slope, worst setting of quadrant 0, from the
       quadrant run of the same bench (see Jitter and supply sensitivity), added to the
       stated 0.5 ps in root-sum-square
   * - deterministic jitter of the bench phases
     - 3 ps peak-to-peak, dual-Dirac
     - stated assumption
   * - residual offset
     - 1.8 to 2.6 mV
     - half the largest trim step plus ``cal_residual_mv`` of the same run, a bound for the
       calibrated slicer
   * - kick
     - 0.0 to 0.4 mV
     - ``kick_mv`` of the same run

The table below sets each term, measured at every corner, against the margin budget of
the plan's revision 3. The plan's first row is an opening of both sides of an eye; the
bench gives the margin of one side, after the offset and the kick, so the row here is the
margin of the same eye with the noise left out. All figures are from ``blocks`` runs of
``signoff sim`` at each corner on commit 094412e, outside CI (model). The code, noise,
offset and kick are those of the CI sign-off run of commit 3c426d1, and the margins
moved only by the interpolator's jitter.

.. list-table:: Margin budget at 1e-12 by corner, ``blocks`` bench run by ``signoff sim`` on commit 094412e (model)
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Plan
   * - CTLE code trained by the eye search
     - 3
     - 2
     - 3
     - 5
     - 
   * - margin without noise at the trained setting, with ISI, offset, kick and jitter (mV)
     - 15.9
     - 13.2
     - 15.6
     - 14.1
     - an opening of at least 36 mV
   * - slicer noise through its window (mV rms), window (ps)
     - 1.36, 9.3
     - 1.70, 11.3
     - 1.32, 10.8
     - 1.22, 7.8
     - at most 1.5
   * - CTLE output noise through the same window (mV rms)
     - 0.84
     - 0.86
     - 0.79
     - 0.86
     - at most 1.0
   * - both, at the slicer (mV rms)
     - 1.56
     - 1.87
     - 1.52
     - 1.44
     - at most 1.8
   * - residual offset taken (mV)
     - 1.94
     - 2.60
     - 2.03
     - 1.81
     - at most 4
   * - kick (mV)
     - 0.01
     - 0.40
     - 0.30
     - 0.12
     - at most 0.3
   * - random jitter of the bench phases, stated (ps rms)
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5, inside the first row
   * - deterministic jitter of the bench phases, stated (ps peak to peak)
     - 3
     - 3
     - 3
     - 3
     - 3, inside the first row
   * - random jitter of the interpolator and ``clk_buf`` (ps rms)
     - 0.34
     - 0.48
     - 0.53
     - 0.30
     - 
   * - random jitter in the eye, both in root-sum-square (ps rms)
     - 0.61
     - 0.69
     - 0.73
     - 0.58
     - 
   * - trained instant against the best phase (ps)
     - +4.8
     - -2.5
     - +7.0
     - +7.6
     - within 8
   * - margin at the trained setting (mV)
     - +11.7
     - +7.4
     - +11.6
     - +10.1
     - at least 10
   * - margin at the best phase (mV)
     - +12.5
     - +7.6
     - +13.3
     - +11.8
     - 
   * - width with a positive margin (ps)
     - 28.2
     - 19.4
     - 25.3
     - 31.2
     - 

The margin at the trained setting holds 10 mV at tt, ss_cold and ff_cold, and misses at
ss_hot with 7.4 mV in these runs, where the search kept code 2, whose eye peaks at 7.6 mV.
With the ranking of tied codes the search keeps code 3 there, and the CI sign-off run of
commit 75eb98e gives 8.6 mV (see Margin at the trained code and setting). At ss_hot the slicer's noise is 1.70 mV rms against
its 1.5 mV budget and the kick 0.40 mV against 0.3 mV. The slicer's noise rises with its
input common mode, because the cascode's source sits a gate-source voltage below the
supply and the input pair's drain runs out of room, so the CTLE's output common mode is
held near 0.51 to 0.54 V. The noise is highest at ss_hot, where the slow devices at
100 °C give the least gm for the most thermal noise. The model's own decisions carry the
noise of the delay bench's estimate, not these figures. At the crossed corners the
margin stays above zero but falls to 3.9 to 6.8 mV at four crossings at 100 °C (see
Crossed corners). Those crossings were run before the interpolator's jitter entered the
eye.

The interpolator's jitter costs little where the logic samples and more at the peak of
each eye. The table gives the same ``blocks`` runs with the stated jitter alone (commit
76697b1) and with the interpolator's jitter added (commit 094412e), both by ``signoff sim``
outside CI. The trained code and setting are the same in both, because training on the
model does not use the statistical eye.

.. list-table:: Margin at 1e-12 without and with the interpolator's jitter, ``blocks`` runs by ``signoff sim`` (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - margin at the trained setting, stated jitter only (mV)
     - 11.72
     - 7.36
     - 11.64
     - 10.11
   * - margin at the trained setting, interpolator's jitter added (mV)
     - 11.71
     - 7.36
     - 11.59
     - 10.10
   * - margin at the best phase, stated jitter only (mV)
     - 12.70
     - 7.61
     - 14.23
     - 12.09
   * - margin at the best phase, interpolator's jitter added (mV)
     - 12.48
     - 7.60
     - 13.31
     - 11.79
   * - width with a positive margin, stated jitter only (ps)
     - 29.4
     - 21.0
     - 28.1
     - 32.2
   * - width with a positive margin, interpolator's jitter added (ps)
     - 28.2
     - 19.4
     - 25.3
     - 31.2

At the trained setting the margin falls by 0.01 to 0.05 mV, and the row keeps its state
at every corner: met at tt, ss_cold and ff_cold, and missed at ss_hot. At the best phase
it falls by 0.01 mV at ss_hot and by 0.92 mV at ss_cold, where the jitter is largest and
the eye's peak is narrow. The widths fall by 1.0 to 2.8 ps. No circuit was changed to win
this back.

.. figure:: img/bathtub_ss_hot.png

   Margin of each eye at 1e-12 against the sampling phase at ss_hot, the corner with the
   smallest margin, model, estimate, ``blocks`` bench of the CI sign-off run.

In the CI sign-off run, before the interpolator's jitter entered the eye, the lane on
its own trained point sampled 16.5 ps before to 7.9 ps after the best phase over the
corners and wire loads, and the model's margin at its measured instant was 8.6 to
13.8 mV at wire 1 and 6.5 to 14.0 mV at wire 2 (``margin_1e12_lane_mv``). At that
instant the lane's own slicer-input waveform opened 52.6 to 65.5 mV
(``eye_sampled_height_mv``), against 54.3 to 69.3 mV for the waveform eye at its best
phase, because the charge that each bank's input pairs draw as its window opens falls
inside the eye. The same charge swings the common mode at the slicer inputs by 68 to
102 mV peak to peak over the compared symbols (``lane_cm_pp_mv``), and by 72 to 101 mV
under twelve clocked slicers with a constant input (``sample_cm_pp_mv``). The offset
calibration runs under the same swing, on the same slicers, and the residual after it
is measured on the transistors (see Slicer offset). With the interpolator's jitter in the eye, a lane run at tt
by ``signoff sim`` on commit b5543cc (outside CI) samples 5.0 ps after the best phase,
where the model gives 11.68 mV, and decides every compared bit right. The lane was not
run at the other corners.

Margin at the trained code and setting
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``blocks`` bench trains the logic with its eye search on the model of its corner,
with the offsets of seed 20261 and ck1 at 27.8 ps after a symbol's mid-rise (seed
20263), and takes the statistical eye at the CTLE code that the search kept, where the
trained setting samples. The project's rows ``margin_1e12_at_phase`` (at least 10 mV)
and ``trained_phase_to_best`` (within 8 ps of that eye's best phase) judge it. The
second is met at every corner, and the first misses at ss_hot and stands on
``signoff/pending``.

.. list-table:: Eye search on the model and the margin where it samples, ``blocks`` bench of the CI sign-off run of commit 75eb98e (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Budget
   * - CTLE code kept by the eye search
     - 3
     - 3
     - 3
     - 5
     -
   * - setting after the search
     - 12
     - 23
     - 7
     - 0
     -
   * - passing run of that code (ps)
     - 39.1
     - 27.3
     - 39.1
     - 39.1
     -
   * - trained instant after that code's best phase (ps)
     - +4.9
     - +6.6
     - +7.1
     - +7.6
     - within 8
   * - margin at that code's best phase (mV)
     - +12.5
     - +10.0
     - +13.3
     - +11.8
     -
   * - margin where the trained setting samples (mV)
     - +11.7
     - +8.6
     - +11.6
     - +10.1
     - at least 10
   * - cold training with the search (word clocks)
     - 12,514
     - 12,443
     - 11,891
     - 12,312
     - at most 15,000

The passing runs of the eight codes (steps under the probe of 8 trim words, codes 0 to 7)
are 0 0 8 10 10 10 8 5 at tt, 0 0 7 7 7 5 4 0 at ss_hot, 0 0 9 10 9 8 4 2 at ss_cold and
0 0 0 8 9 10 10 10 at ff_cold. Where codes tie, the search keeps the one whose run centre
passes the deepest probe. At ss_hot codes 2 to 4 tie at 7 steps and code 3 is kept, but its
bathtub peaks at 10.0 mV and the centre of its run lands 6.6 ps after that peak, so the
margin there is 8.6 mV. Code 3 holds 10 mV over only about 1.5 ps, less than one 3.9 ps step
of the interpolator. A run counted at 48 words measures the eye near 1e-4, and its centre
leans to the slow side of the bathtub. At tt and ff_cold the lowest tied code passes
deepest, so the choice is that of the longest run alone. The design failures give the
attempts (Margin at the trained code and phase).

Because one skew can land the search on a lucky or an unlucky point, the ``blocks`` bench
also trains at eight skews, one drawn in each eighth of the period from seed 20267, and
judges each trained point on the statistical eye of its own code. The rows
``trained_margin_spread`` (at least 10 mV), ``trained_phase_to_best_spread`` (within
8 ps) and ``training_spread`` (at most 15,000 word clocks) take the worst of the eight.

.. list-table:: Trained points at the eight skews of seed 20267, ``blocks`` bench of the CI sign-off run of commit 75eb98e (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Budget
   * - codes kept
     - 3 at all
     - 3 at five, 2 at three
     - 2 at seven, 3 at one
     - 4 at six, 5 at two
     -
   * - worst margin where the setting samples (mV)
     - 11.46
     - 6.77
     - 11.41
     - 9.88
     - at least 10
   * - worst distance from the best phase (ps)
     - 9.7
     - 11.1
     - 8.6
     - 14.9
     - within 8
   * - longest cold training (word clocks)
     - 12,446
     - 12,370
     - 12,634
     - 12,605
     - at most 15,000

At ss_hot the search keeps code 3 at five of the eight skews (8.1 to 9.0 mV) and code 2
at three, where code 2 passes as deep as code 3 or deeper at its run's centre (6.8 to
7.1 mV). Code 3 at the skew of 64.9 ps samples 11.1 ps after its best phase. At ss_cold
code 3 at the same skew samples 8.6 ps after its best phase. At ff_cold the bathtub of code 4 stays within 1 mV of its peak
over about 20 ps and falls just after the peak, so the search's centre lies 9 to 15 ps on
its flat side, where the margin is 9.9 mV or more. Both missed rows stand on
``signoff/pending``. A search that ranked every code by the deepest probe at its run's
centre raised the seeded margin at ss_hot to 9.3 mV, but it moved the seeded instant at
ff_cold to 13.7 ps from the best phase, where ``trained_phase_to_best`` is met, and was
not kept (Margin at the trained code and phase, in the design failures).

Energy
------

The margin of revision 3 is paid in the CTLE's current and the slicer's larger devices.
The energy per bit over the compared symbols of the transistor lane is split by supply
(``lane`` bench of the CI sign-off run, schematic):

.. list-table:: Energy per bit by block (pJ/bit)
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - termination
     - 0.0028
     - 0.0028
     - 0.0028
     - 0.0027
   * - CTLE
     - 0.0243
     - 0.0178
     - 0.0178
     - 0.0333
   * - slicers and trims
     - 0.0169
     - 0.0148
     - 0.0130
     - 0.0211
   * - latches and decoders
     - 0.0014
     - 0.0014
     - 0.0010
     - 0.0018
   * - demux
     - 0.0009
     - 0.0007
     - 0.0007
     - 0.0010
   * - clock buffers
     - 0.0066
     - 0.0053
     - 0.0051
     - 0.0086
   * - phase interpolators
     - 0.0140
     - 0.0125
     - 0.0112
     - 0.0096
   * - total
     - 0.067
     - 0.055
     - 0.051
     - 0.078

At tt the slice takes 0.067 pJ/bit against 0.061 pJ/bit in the CI sign-off run of commit
b84d238. The difference is in the interpolators, whose output stage and ``clk_buf`` were
sized for the duty row, and which now take 0.014 pJ/bit from their supply in the lane
against 0.008 before. The margin of revision 3 cost 0.013 pJ/bit (0.053 pJ/bit in the
CI sign-off run of commit dac12c0, before the interpolators, against 0.040 before
revision 3), well inside the 0.15 pJ/bit that the plan allows for it and the
specification's 0.6 pJ/bit. With doubled wire loads the energy rises by 3.6 to 4.3 %
(0.069 pJ/bit at tt).

Crossed corners
---------------

The locked corners pair slow devices with the low supply and +15 % passives, and fast
devices with the high supply, -15 % passives and 0 °C. ``make crossed`` runs the
``blocks``, ``frontend`` and ``trim`` benches once at each crossing that the
specification's ranges also allow: slow devices at 0 °C and at 100 °C with the high
supply, fast devices at 100 °C with the low supply, and passives at the opposite end from
the devices (slow with -15 %, fast with +15 %), eight crossings in all, the last of them
fast devices at 100 °C with the low supply and +15 % passives. The whole table is
generated into ``doc/crossed_corners.rst``, with each figure and the status of its row as
that run's own sign-off table gives it (schematic, with the CTLE code, setting, training,
wake and the margins from the model). It was last run outside CI on commit 72469db,
whose circuits and logic are those of the CI sign-off run.

The crossings missed the rows below at some time. The trim step and the peaking were
mended in the design, and the mended cases are kept as rows of ``signoff/swetra.toml``
(``trim_step_slow_low_rc``, ``ctle_peaking_slow_low_rc`` and
``trim_step_fast_hot_low_vdd``), which CI runs on the ``trim`` and ``frontend`` benches
at those crossings.

.. list-table:: Crossings that missed a row
   :header-rows: 1

   * - Crossing
     - Row
     - First run
     - Now
     - What was done
   * - ss, 0.665 V, 100 °C, passives 0.85
     - trim step (at most 4 mV)
     - 4.30 mV
     - 3.38 mV, met
     - trim reference, then 200 fF bias lines (see the design failures)
   * - ff, 0.665 V, 100 °C, passives 0.85
     - trim step (at most 4 mV)
     - 4.24 mV (5.09 mV at the carry into 96)
     - 3.53 mV, met
     - same
   * - ss, 0.665 V, 100 °C, passives 0.85
     - CTLE peaking at code 7 (at least 5.5 dB)
     - 5.36 dB
     - 5.66 dB, met
     - larger capacitor unit, 48 fF in revision 3
   * - ss, 0.665 V, 0 °C and 100 °C, passives 0.85
     - cal residual (at most 2 mV, design-review budget)
     - 2.03 and 2.25 mV
     - 1.16 and 1.28 mV, met
     - the 700-fin cal short of the revision-3 CTLE
   * - ff, 0.665 V, 100 °C, passives 1.15
     - every row of the bench
     - the bench stopped at the model, whose tanh fit missed its 2 %
     - runs through
     - the soft-limiter compression with a fitted knee
   * - ff, 100 °C: 0.665 V with passives 0.85 and 1.15, 0.735 V with 1.15; ss, 0.665 V,
       100 °C, passives 0.85
     - margin at 1e-12 at the trained point (at least 10 mV, design-review budget, model)
     - -6.5 to -1.9 mV at the bench's own phase
     - 4.3, 4.0, 6.8 and 3.9 mV, on ``signoff/pending``
     - the revision-3 slicer and CTLE; the stretch row (at least 0 mV) is met at every
       crossing
   * - ff, 0.735 V, 0 °C and 100 °C, passives 1.15; ff, 0.665 V, 100 °C, passives 0.85
       and 1.15
     - trained instant within 8 ps of the best phase (design-review budget, model)
     - 10.0, 11.5, 9.0 and 8.2 ps
     - on ``signoff/pending``
     - none yet
   * - ss, 0.665 V, 100 °C, passives 0.85
     - cold training with the eye search (at most 15,000 word clocks, design-review
       budget, model)
     - 19,996 word clocks
     - on ``signoff/pending``
     - none yet; the specification's 50,000 holds

At every crossing every other figure holds: no deck fails, no search loses its bracket,
no decision flips in the hold bench, and the demux and decoder make no error. The trim
span falls to 155 mV with fast devices and +15 % passives at 0 °C, above the
specification's 120 mV but below the ±215 mV of the plan. At ss, 0.665 V, 100 °C with
-15 % passives the probe of 8 trim words closes every CTLE code, and the search's second
pass without it trains in 19,996 word clocks. With fast devices at 100 °C the aperture
is shortest and the slicer input's dip at the sampling instant reaches 14 %
(``sample_gain`` 0.86), which leaves the margin under the plan's 10 mV at those
crossings. The duty after ``clk_buf`` in the ``blocks`` bench's clocking deck, at that
deck's one setting, is 49.6 to 50.9 % at the four crossings with the low supply but 51.0
to 51.8 % at the four with the high supply, outside the plan's 50 ± 1 % (at the locked
corners the same deck gives 50.7 to 51.0 %, and 50.8 to 51.2 % with doubled wire
loads). The ``interp`` bench, which holds the duty
row over the whole walk, is not part of ``make crossed``, and this figure stands on
``signoff/pending``. The crossings run with the wire load at 1 and without the
transistor lane.

Doubled wire loads
------------------

Every local net carries 0.15 fF of estimated wire load, and the wire 2 runs double it.
The sign-off runs the ``lane``, ``offset`` and ``frontend`` benches at wire 2 at every
corner. The ``blocks`` bench runs at wire 1 only in the sign-off, and ``make wire2``
runs it at wire 2 at the four corners outside CI (commit 72469db, whose circuits and
logic are those of the CI sign-off run). The table below is generated
from both, and its header names the source of each figure. It gives each margin at wire
1 and wire 2 at each corner, from the schematic and from the model of the same corner
where the model carries the figure. The model has no energy, race or hold, so those rows
have a schematic figure only, and the model agreement compares the two.

.. include:: wire_table.rst

The lane trains its own codes at wire 2 too, and at ss_hot it keeps code 3 at setting 6
where it keeps code 3 at setting 7 at wire 1. Its worst eye is 67.6 mV there against
67.5 mV at wire 1, and the model reads 2.1 % above it. At the other corners the eyes move
by up to 2.2 mV, and the model's largest difference falls from 12.3 % at ss_cold to 8.8 %.
The window race moves most of the blocks figures, by 1.5 to 3.2 ps (35.6 to 38.8 ps at
ss_hot against its 45 ps budget). The energy rises by about 4 %, and the residual offset
moves by up to 0.4 mV either way, about the trim step's resolution. The return loss and
the peaking move by 0.01 dB. The blocks bench's training keeps code 4 at tt and ff_cold,
code 3 at ss_hot and code 2 at ss_cold at wire 2, and the margin at 1e-12 at the trained
point is 10.2, 8.7, 14.0 and 10.6 mV at tt, ss_hot, ss_cold and ff_cold (``make wire2`` on
commit 72469db, model). At ff_cold the trained instant lands 14.0 ps from the best phase,
outside the 8 ps of the design-review budget. Both misses stand on ``signoff/pending``,
and every wire-2 row of the sign-off is met.

Open items
----------

These figures are not met, or not yet built. Each stands on ``signoff/pending``, except
the CPU budgets, which the CI log prints as unmet.

* The code and setting that the eye search finds leave a margin at 1e-12 of 8.6 mV at
  ss_hot against 10 mV (``margin_1e12_at_phase``, see Margin at the trained code and
  setting), and 8.7 mV there with doubled wire loads (``make wire2`` on commit 72469db).
  The lane samples at its trained point all the same.
* Over eight skews spread over the period, the worst trained margin is 6.8 mV at ss_hot
  and 9.9 mV at ff_cold against 10 mV (``trained_margin_spread``), and the worst distance
  from the best phase 8.6 to 14.9 ps against 8 ps (``trained_phase_to_best_spread``).
  The eye search's ranking by a figure that follows the margin at 1e-12 is built only for
  codes tied in run length. The search by probe depth for every code was not kept
  (Margin at the trained code and setting).
* At four crossed corners at 100 °C the margin at the trained point is 3.9 to 6.8 mV,
  though above zero at all eight (``margin_1e12_at_phase_crossed``, see Crossed corners).
* The trained instant lands 8.1 to 11.4 ps from the statistical eye's best phase at four
  fast crossings, 14.0 ps at ff_cold with doubled wire loads and 16.4 ps in the lane at
  ff_cold, against 8 ps (``trained_phase_to_best_off_corners``).
* Cold training with the eye search takes 19,996 word clocks at ss, 0.665 V, 100 °C,
  passives 0.85, against the plan's 15,000 (``training_with_eye_search_crossed``).
* A quadrant change at another point of the output cycle than the ``interp`` bench's
  leaves pulses of 105.7 to 114.0 ps after ``clk_buf`` against 115 ps
  (``interp_pulse_other_points``, see Phase interpolator).
* The duty after ``clk_buf`` in the blocks bench's clocking deck is 50.6 to 51.0 % at the
  locked corners, but up to 51.2 % with doubled wire loads and up to 51.8 % at the
  crossings with the high supply, against 50 ± 1 % (``clk_duty_clocking_deck``).
* The interpolators take 0.024 pJ/bit at tt and 0.030 pJ/bit at ff_cold against the
  plan's 0.02 (``interp_energy``).
* The CTLE compresses the outer level by 7.4 % at ss_hot, about 10 mV against the 8 mV of
  the eye budget (``ctle_compression_eye_budget``). The lane's eye includes it, and the
  model carries it as the soft limiter.
* In the CI sign-off run, confined to two cores, the flow took 3253 CPU seconds against
  the 2400 s of revision 4, and the five planted faults' bench runs 479 s against 300 s.
  Every other run met its budget (the lanes 422 to 491 s against 500 s, with the phase
  toggles), and the sign-off's runs, planted faults included, used 149 CPU minutes,
  within their 150 with one minute to spare, and the whole of ``.ci/run`` 78 minutes of
  wall time, within the 100 minutes that revision 4 allows on two cores.
* The 16 Gb/s NRZ mode on the centre slicers, with the outer slicers and their trims
  gated off, is not built (``nrz_mode``). It would add its own transistor lane run to a
  sign-off that used 149 of its 150 CPU minutes.
