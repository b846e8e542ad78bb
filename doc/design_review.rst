Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a
second reading of the plan added two more cases (B1 and B2 below). Every finding was fixed
in the plan. The first transistor lane was then read block by block and run through CI
on a clean clone, which added L1 to L5, and the lane with the slicer mismatch added L6.
The logic's first runs through the flow added F1 to F3, and the trim DAC that takes its
code in both polarities was read against the lane's CPU budget (D1).
The crossed corners (X1 to X5) were run once outside CI with ``make crossed``. Revision 3
of the plan (margin at 1e-12 and a self-trained phase) was reviewed once, which added P1
to P5, and the review of the signed-off slice added M1 to M7. The review of the
self-trained slice added T1 to T7 and that of revision 4 V1 to V6, of which this table
carries those that the lane on its own codes, the short benches, the byte-wise register
read, the margin command and its scan on the model, the phase monitors, the training at
spread skews, the interpolators' jitter and the timing of the slicer's two phases answer. The table
gives the failing case, its severity, the fix and the bench figure or test that now
covers it. A finding whose part is not
built yet, or whose figure is still missed, names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Precharge of bank k couples through the input devices' Cgd into bank k+1's window,
       a one-UI post-cursor of 8 to 15 mV.
     - blocker
     - Neutralising capacitors from each slicer output to the opposite input, CTLE output
       time constant of 6 ps or less, kick budget of 3 mV.
     - ``blocks``: ``kick_mv`` with the twelve-slicer load on the CTLE, ``ctle_tau_ps``.
       The neutralising capacitors alone left 11.8 to 15.5 mV. The slicer that repairs L2
       switches its input pair off at the cut, and the kick is now 0.17 to 0.26 mV. The
       model carries it as a one-UI term of the signed ``kick_signed_mv``
       (``tests/test_model.py``, kick sign and timing).
   * - R2
     - Duty and skew shrink the window to 54.5 ps while slicer and latch need 65 ps, so the
       latch keeps the previous symbol.
     - major
     - clk_buf duty 50 ± 1 % and skew of 2 ps or less, one 45 ps path budget at ss_hot.
     - ``blocks``: ``race_ps`` (58 ps window, 5 mV against the previous decision),
       ``clk_duty_pct``, ``clk_skew_ps``, ``c_vthp_over_i_ps``.
   * - R3
     - A sign + 6-bit trim stops short of the outer level plus a 4 sigma offset.
     - major
     - Sign + 7-bit magnitude, 2.5 mV nominal step, span of ±215 mV or more.
     - ``blocks``: ``trim_span_mv``, ``trim_step_mv`` on the transistor slicer. The end-code
       flags of adaptation are read in every ``logic`` case and printed by the training
       runs of ``blocks``.
   * - R4
     - The eye budget at the slow corners did not close once ISI was counted on both sides.
     - major
     - CTLE DC gain of -5.4 dB or more at the slow corners and a budget with both sides.
     - ``lane``: ``eye_height_mv`` at ss_hot and ss_cold, ``blocks``: ``ctle_dc_gain_db``.
   * - R5
     - The model's best phase left out the clk_buf delay of 25 to 30 ps.
     - major
     - The sampling instant is referred to the ck pins and includes the clk_buf delay.
     - ``lane``: the bench phases are placed from the model's best phase less the
       clk_buf delay (``clk_insertion1_ps``) and the aperture (``aperture_ps``), and
       ``sample_offset_ps`` gives the lane's sampling instant against its own eye centre.
   * - R6
     - The width budget subtracted aperture and skew from a peak-distortion eye.
     - major
     - Width is judged on the slicer-input waveform, the sampling margin is budgeted apart.
     - ``lane``: ``eye_width_ps`` on the slicer-input waveform. The datasheet's sampling
       margin takes the aperture, skew and ``sample_offset_ps`` from the same runs.
   * - R7
     - Model agreement compared a peak-distortion eye with a PRBS7 eye.
     - major
     - The model plays the lane's own symbols from idle at the lane's phase, and both leave
       out the first 32 symbols.
     - ``lane``: ``model_eye_error_pct``, the model's GetWave over exactly the lane's
       symbols from idle at the lane's ck1 phase, the first 32 left out in both, with the
       peak-distortion eye (``pda_eye_height_mv``) printed beside it.
   * - R8
     - The CTLE tail had no VDS at ss_cold with a 0.50 V input common mode.
     - major
     - 0.55 V input common mode, SLVT pair and tails, tail VDS of 100 mV or more.
     - ``blocks``: ``ctle_tail_vds_mv`` at ss_cold with both signs of the largest input.
   * - R9
     - An out-of-range slicer flagged its partner and calibration did not time out.
     - major
     - Votes at both end codes, comparison with the negative-end vote, time-out and the
       slicer's own flag.
     - ``logic``: cases ``range_b1hi_positive``, ``range_b1hi_negative``,
       ``range_b2lo_positive`` and ``range_b2lo_negative`` check that exactly the seeded
       slicer is flagged, the time-out flag is set and done never comes. ``offset``:
       every transistor slicer of the named seed calibrates within range.
   * - R10
     - Wake reloaded default outer codes.
     - minor
     - Lock changes no code.
     - ``logic``: case ``wake`` checks that every code is unchanged and done comes again,
       and ``blocks`` prints ``wake_word_clocks`` at every corner.
   * - R11
     - A lost phase 0 froze the time-outs and the registers.
     - minor
     - rx_regs on clk_ref with a clk2g activity detector.
     - ``logic``: case ``clock_lost`` stops clk2g and reads ``clock_lost`` and the
       clk_ref copy of the status, which answers at once with the stale bit set (V2).
   * - R12
     - The lane's CPU budget was short.
     - minor
     - 9 CPU minutes a corner.
     - ``lane``: ``lane_cpu_s`` and ``cpu_s`` at every corner (stretch row ``lane_cpu``),
       and the sum of every sign-off run in the CI log. In the CI sign-off run of commit
       1b168d2 the lane took 484 to 518 s a corner, within its 540 s (591 to 705 s in the
       run of ecaa98d, before D1), and all of CI's sign-off runs 170 CPU minutes against
       150, of which the flow bench is 62 (F3). With the larger slicers of revision 3 the
       lane took 581 to 619 s in the CI run of commit dac12c0, over its 540 s again.
   * - B1
     - The symbol-to-bank mapping was not stated. Its two readings differ by one bank, the
       lane passes either way and training would trim one bank while watching another.
     - major
     - Symbol j of a clk2g cycle comes from bank j mod 4, in the 4 GHz period j div 4.
     - ``lane``: ``bank_map_errors``, each bank forced to its own level by end codes on the
       transistor lane.
   * - B2
     - During offset calibration the far end keeps sending. If ``cal`` leaves a fifth of
       the inner level, the majority vote is random and the search ends up to 11 mV off.
     - major
     - A budget of 2 mV for the residual inner level with ``cal`` on, at every corner.
     - ``blocks``: ``cal_residual_mv`` with an inner-level input, which the model carries
       as ``cal_gain`` during calibration (``tests/test_model.py``), and ``offset``:
       ``residual_mv`` after the logic's calibration on the model carrying that leakage.
   * - L1
     - The delay bench timed the common-mode fall of both outputs, 6 to 8 ps, so the
       equation was compared with another event (+176 to +437 %).
     - major
     - Time the output difference to the equation's ΔV and q of the SR latch.
     - ``blocks``: ``tsa_sim_ps``, ``tsa_q_ps`` and every term of the equation at every
       corner, ``tsa_error_pct`` against ``tsa_sim_ps``.
   * - L2
     - A 5 mV decision followed by a large opposite symbol 30 ps into the window pulled q
       to 0.88 of the supply at ss_hot, and no bench covered it.
     - major
     - A hold bench at every corner with the largest code-7 CTLE output switched 10 to
       50 ps into the window, flips an own row at most 0.
     - ``blocks``: ``hold_flips``, ``hold_q_min``, ``hold_margin_mv`` at every corner and
       wire load. The input pair is now cut off and switched off 9 to 12 ps into the
       window, the third of three recorded repairs, and no decision flips.
   * - L3
     - The lane's slicers carry no mismatch, so its eye says nothing about a slicer 20 mV
       off.
     - major
     - Offset bench with the named seed's mismatch (11 mV sigma of ``delvtrand`` on Ninp,
       seed 20261), and the lane carrying the same mismatch on the logic's codes.
     - ``offset``: ``raw_mv``, ``residual_mv`` and the twelve of each at every corner and
       wire load; ``lane``: ``prbs_errors`` with the mismatch at every corner (CI sign-off
       run of commit 1b168d2: raw offsets up to 20.4 mV, residuals 1.66 to 2.81 mV, no
       PRBS error at any corner or wire load).
   * - L4
     - The kick is 11.8 to 15.5 mV against its 3 mV budget after three attempts.
     - major
     - The slicer of L2 stops the input pair's current at the cut, so nothing of the pair
       moves when the window closes. The CTLE output impedance was not needed.
     - ``blocks``: ``kick_mv`` at every corner.
   * - L5
     - demux2 carried 50 MΩ and 1 GΩ resistors only so that the operating point converged.
     - minor
     - The resistors are removed and the benches that hold demux2 start from ``uic``.
     - ``blocks``: ``demux_errors``, ``demux_setup_ps``, ``demux_hold_ps`` at every corner
       and wire load, and ``lane``: ``bank_map_errors``.
   * - L6
     - Run with the mismatch, the lane at ff_cold with wire 2 read two outer symbols one
       level inward. The model's levels at the sampling instant were 10 to 13 % above the
       lane's, because each bank's input pairs draw charge from the CTLE outputs as its
       window opens and the slicer input dips by 4 to 9 % just when it samples. The
       outer thresholds trained on the model sat 8 mV above the lane's eye centre.
     - major
     - The model carries the dip as ``sample_gain``, measured under twelve clocked slicers
       at each corner.
     - ``blocks`` and ``lane``: ``sample_gain``; ``lane``: ``prbs_errors`` at ff_cold with
       wire 2, no error in the CI sign-off runs of commits ecaa98d and 1b168d2; ``tests/test_model.py``.
   * - F1
     - The word clock came out of the divider through an inverter that also fed the
       divider's next state. Timing repair cloned that inverter, the generated clock
       followed one clone, and 1284 registers were left without a clock. With a divider
       flop of its own behind an inverter, the tree builder stopped (signal 11) or cloned
       the inverter beside every leaf, and the flow's port buffer on ``clk_word`` made it
       skip the clock.
     - blocker
     - A divider flop that holds the clock inverted, so its QN drives the tree with no gate
       between, the clock created on that QN, and port buffers on the inputs only.
     - ``flow``: the flow script stops when a register has no clock; the four slack rows
       (79.6 and 96.9 ps setup, 23.8 and 18.0 ps hold at the slow and fast corners in the
       CI sign-off run of commit 1b168d2).
   * - F2
     - At the slow corner, the training sequencer's vote-to-midpoint and
       balance-to-average paths and the checker's 32-bit rippling counters took up to
       3.3 ns against the 2 ns word clock.
     - blocker
     - Word counts registered before the steps, the vote a word after the tally, a closing
       cycle per dwell, error counts from the registered word errors, adders left to ABC.
       Training takes 2211 word clocks instead of 2172 (model, tt).
     - ``flow``: ``setup_slack_slow_ps``; ``logic``: every case; ``blocks``: ``training``.
   * - F3
     - The flow of rx_logic (1,898 flops and 11,264 other cells after routing) takes 62 CPU
       minutes against the 10 of the plan, most of it in the router's pin access and its
       first two passes, and CI's sign-off runs then take 170 CPU minutes against 150.
     - major
     - One arithmetic path shared by the twelve slicers: calibration decides one slicer a
       word from eight tallies, and adaptation steps the eight outer slicers in turn.
       ``rx_train`` went from 9,292 to 2,978 cells (Yosys) and the flow's netlist from
       13,342 to 7,943. In runs outside CI on a slower machine the flow bench took 4,387
       and 4,595 s against 7,196 s for the old netlist, 36 to 39 % less, with every slack
       and violation row still met. Scaled by the old netlist's two runs, that is 38 to
       40 CPU minutes in CI, still twice the 20 aimed at and four times the plan's 10.
       A sparser placement, a single thread, less global-routing capacity, one tie cell
       for all set pins and area-oriented mapping saved nothing. Cold training takes 3761
       word clocks instead of 2211, and wake 278 (model).
     - ``cpu_s`` of the ``flow`` bench and the sum of every sign-off run in the CI log
       (CI sign-off run of commit 1b168d2, before the fix: 3709 s and 10,220 s);
       ``blocks``: ``training``, ``wake``; ``logic``: every case.
   * - D1
     - The lane's CPU stayed over its 540 s budget, and 44 of each trim DAC's 75
       transistors held static code logic.
     - minor
     - The DAC takes each code bit in both polarities from the logic (``trim_n``), 59
       transistors a DAC.
     - ``lane``: ``lane_cpu_s``; ``blocks``: ``trim_span_mv``, ``trim_step_mv``; ``offset``.
   * - X1
     - Crossed corners: the trim's heaviest carry stepped 4.30 and 4.24 mV at 100 °C with
       -15 % passives and with fast devices at the low supply.
     - major
     - Trim reference 220 kΩ (3.87 and 3.82 mV). The carries into 80 and 96, measured
       since M7, step up to 4.61 and 5.09 mV at the two crossings (trim deck alone), so
       their rows stand on ``signoff/pending`` until the trim DAC is resized.
     - ``make crossed`` (``doc/crossed_corners.rst``), ``blocks``: ``trim_step_mv``.
   * - X2
     - Crossed corners: code-7 peaking 5.36 dB with slow devices, 100 °C and -15 %
       passives.
     - major
     - CTLE capacitor unit 16 fF (5.85 dB).
     - ``make crossed``, ``blocks``: ``ctle_peaking_db``.
   * - X3
     - Crossed corners: cal residual 2.03 and 2.25 mV with slow devices and -15 % passives.
     - minor
     - The resized CTLE and its 700-fin cal short (M6): 1.16 and 1.28 mV at those
       crossings.
     - ``make crossed``.
   * - X4
     - Crossed corners: with fast devices at 100 °C, the low supply and +15 % passives, the
       blocks bench stops at the model, because the tanh fit of the CTLE's DC transfer is
       2.92 mV off, over its 2 % of the output.
     - minor
     - The model's compression is a soft limiter with a fitted knee,
       v/(1 + |v/V_sat|^(2p))^(1/(2p)), in the fit, the C++ model and both eye analyses
       (0.70 mV off there, knee 0.73, and the bench runs through).
     - ``make crossed``, ``blocks``: ``model_compression_fit_error_mv``, ``ami_ctle_knee``;
       ``tests/test_fit.py`` (the limiter's own, tanh and hard-clip transfers) and
       ``tests/test_model.py`` (C++ against Python on both sides of V_sat).
   * - X5
     - Crossed corners: the estimated margin at 1e-12 is -1.9 to -6.5 mV at four crossings
       at 100 °C, with the slicer noise over its budget and a sampling dip of up to 16 %.
       The fourth (-5.3 mV, fast devices, 0.665 V and +15 % passives) was first measured
       once X4 was mended.
     - minor (stretch row)
     - The margin budget of revision 3 (M1). The margin is now above zero at all eight
       crossings, but 5.5 to 9.8 mV at four at 100 °C, under the 10 mV of the budget, and
       stays on ``signoff/pending`` with three recorded attempts.
     - ``make crossed``, ``blocks``: ``margin_1e12_mv``.
   * - P1
     - A delay line between the ck pins and clk_buf jumped back from its last setting to
       its first before each CTLE code, and a change of its phase select left a 62.5 ps
       pulse on the logic's own clocks, which pass through it.
     - blocker
     - A phase interpolator whose setting only moves by one step forward, across quadrant
       changes too. ``rx_phase`` walks every change (eye search, move to the centre, wake,
       host write) one step a settle time of eight word clocks, and the interpolator hands
       a quadrant over with a late select, safe for steps upward.
     - ``interp``: ``interp_pulse_min_ps`` (row ``interp_pulse_min``, at least 115 ps) at
       every corner: 120.4 to 121.5 ps, met, once the weight bits reach the mixer about
       10 ps after the quadrant selects (CI sign-off run of commit b84d238); ``logic``: every
       case checks that the setting never jumps, and the host-write case walks 4 to 2 in 62
       steps.
   * - P2
     - With a fine range over one UI and a select that adds one UI, the passing settings of
       one half repeated those of the other, the longest run was more than a UI, and its
       centre sat 15 ps off the true centre.
     - major
     - The quadrant is exactly one UI, as the interpolator mixes adjacent phases, and the
       eye search records passes by weight in one 16-bit mask, scanned twice round so that
       a run across the walk's start is found whole.
     - ``logic``: the eye centre at four clock placements against an independent scan of the
       model, one of them across the walk's start, under the probe of the search and, when
       the probe closes every code, without it; ``interp``: ``interp_range_ps``, 250.0 to
       251.0 ps at every corner (CI sign-off run of commit b84d238).
   * - P3
     - A switched-load delay could not span 66 ps at ff_cold and still toggle at the slow
       corners, and its step would have changed by 2.1 times from slow to fast.
     - blocker
     - Interpolation between adjacent phases, whose range the phases themselves set.
     - ``interp``: largest and smallest step and deviation at every corner (rows
       ``interp_step_max``, ``interp_step_min``, ``interp_deviation``): the largest step is
       5.1 to 5.9 ps, the smallest 1.1 to 2.9 ps and the deviation 1.8 to 3.7 ps, all met,
       with 5 kΩ filters, SLVT mixer inputs and a 20 fF mixing node (CI sign-off run of
       commit b84d238).
   * - P4
     - The margin budget of revision 3 started from the PRBS7 eye, while a 1e-12 eye holds
       every sequence of the pulse response. Worked through, the margin came out between
       -20 and +3 mV against the 10 mV goal.
     - major
     - The margin is taken from the model's statistical eye at 1e-12 at the lane's phase,
       with ISI, residual offset, kick and stated jitter in it, and the noise of the slicer
       and the CTLE through the slicer's window on top. The slicer's input pair went to 20
       fins and the CTLE was resized to drive it (M1).
     - ``blocks``: ``margin_1e12_mv`` and ``margin_1e12_noise_free_mv`` at every corner,
       row ``margin_1e12_at_phase``.
   * - P5
     - Four delay lines and a clocked sweep of 64 settings in the lane's block runs would
       have taken the lane to 543 to 605 s against 540 s.
     - major
     - The lane simulates the interpolators at its setting only, and its block runs walk one
       quadrant for the model. The full walk is its own short bench, ``interp``. The
       interpolator has 56 transistors an instance.
     - ``lane``: ``cpu_s`` (stretch row ``lane_cpu``): 747 to 803 s in the CI run of commit
       b84d238 (633 to 676 s in that of fe99d72, before the interpolator that meets its
       rows), over 540 s, the transistor deck 523 to 575 s of it. Not met.
   * - M1
     - The margin at 1e-12 was -1.4 mV at ss_hot and 0.0 mV at tt at the best phase, and
       -1.9 to -6.5 mV at three crossings at 100 °C, with the slicer's noise at 2.0 to
       2.9 mV rms through its window.
     - major
     - 20-fin input pair behind 30-fin cascodes and a 3-fin cross-coupled NMOS; CTLE with
       330 Ω loads, 700 Ω degeneration and a 79 µA reference; trim current doubled with
       200 fF bias lines; the CTLE code chosen on the statistical eye. Three designs before
       it are in the design failures (Margin at 1e-12 below its goal).
     - ``blocks``: ``margin_1e12_mv`` at least 10 mV at every corner (row
       ``margin_1e12_at_phase``), 10.4 mV at ss_hot and 12.1 to 13.9 mV elsewhere in the CI
       sign-off run of commit dac12c0 (model); ``make crossed`` for the crossings.
   * - M2
     - The margin was reported at the statistical eye's best phase, while the bench placed
       the lane at the peak-distortion eye's centre, about 15 ps later, where the margin was
       -4.6 mV at ss_hot.
     - major
     - Both benches place ck1 on the best phase of the statistical eye, and
       ``margin_1e12_mv`` is taken at the placed phase. The lane prints its instant against
       its own eye centre and against the best phase, the model's margin at its measured
       instant, and the opening of its waveform at that instant.
     - ``blocks``: ``margin_1e12_mv``, ``margin_1e12_best_mv``; ``lane``:
       ``sample_best_offset_ps``, ``margin_1e12_lane_mv``, ``eye_sampled_height_mv``,
       CI sign-off run of commit dac12c0; ``tests/test_measure.py``, ``tests/test_margin.py``.
   * - M3
     - The datasheet called the input pair's connection to the outputs direct, while the
       slicer reaches them through switches that open after the aperture.
     - minor
     - The datasheet (Operation) describes the switches, says that they depart from the
       reference, and gives the runs of the direct version.
     - Reading of the datasheet.
   * - M4
     - A clean-clone ``.ci/run`` took 42 to 46 minutes on eight cores and its sign-off runs
       170 to 186 CPU minutes against 150.
     - major
     - One arithmetic path in ``rx_train`` shared by the twelve slicers (F3), and the flow
       bench listed first so that it starts first.
     - The CI log's CPU sum and wall time. In the CI run of commit dac12c0 the bench runs
       took 198 CPU minutes (the flow 69 of them, on a machine that routes 1.9 times
       slower) and the sign-off 35 minutes of wall time: not met (design failures, CPU and
       wall time of revision 3). With the interpolators and the eye search, the CI run of
       commit fe99d72 took 265 CPU minutes, faults included, and 58 minutes of wall time,
       which a 2-core machine would stretch to at least 132 minutes. The CI run of commit
       b84d238, with the interpolator that meets its rows, took 323 CPU minutes and 70
       minutes of wall time (at least 161 minutes on two cores). Not met.
   * - M5
     - With fast devices at 100 °C, the low supply and +15 % passives the tanh fit of the
       CTLE's compression missed its 2 % and the blocks bench stopped.
     - minor
     - The soft limiter with a fitted knee (X4).
     - ``make crossed``: every crossing runs through the model.
   * - M6
     - The cal residual was 2.03 and 2.25 mV at the slow crossings with -15 % passives.
     - minor
     - The 700-fin cal short of the resized CTLE, whose 330 Ω loads leave room for its
       capacitance.
     - ``blocks``: ``cal_residual_mv`` at every corner; ``make crossed``.
   * - M7
     - On a held-out draw with one slicer at 3.3 sigma (-36 mV raw) at ss_hot, the logic's
       calibration on the model left that slicer 3.03 mV off on the transistors, while the
       model predicted 1.04 mV. The margin budget counts about 3.5 mV of residual offset.
     - minor
     - The model adds each sign's bit currents through a fitted current map and measures
       79, 80, 95 and 96 as well, and the trim's reach follows the slicer's own offset
       through two slicers skewed by 55 mV of delvtrand (``trim_gain_low``,
       ``trim_gain_high``). Up to magnitude 100 the transfer is within 0.42 mV of every word
       at every corner (``benches/trim_survey.py``, outside CI).
     - ``offset``: ``model_difference_mv`` over the twelve slicers and
       ``forced_model_difference_mv`` with the largest draw of each sign forced to 36 mV of
       delvtrand, 0.12 to 0.35 mV at every corner and wire load in runs outside CI. Both
       are printed without a row. ``tests/test_model.py``: a transfer built from chosen bit
       currents and current maps is reproduced at every word, and a missing or garbled
       word or gain point fails.
   * - T1
     - The lane ran at the bench's CTLE code and at a ck1 placed on the statistical eye's
       best phase, with trims trained with the eye search off, so
       ``margin_1e12_at_phase`` was met at a phase that the product never chooses (10.3 mV
       at ss_hot against 8.9 mV at the trained one).
     - major
     - The lane trains the logic with its eye search on the model of its corner, carrying
       its own slicers' raw offsets, with the forwarded clock at the skew of seed 20263,
       and runs the deck at the code, setting and trims that came out. No bench places a
       phase or picks a code. ``margin_1e12_at_phase`` is taken at the trained point.
     - ``lane``: 0 errors in 272 bits at every corner and wire load on the trained point
       (code 3 at setting 12 at tt, 3 at 7 at ss_hot, 2 at 7 at ss_cold, 4 at 0 at
       ff_cold), with its instant 0.1 to 4.7 ps before its own eye centre. ``blocks``:
       ``margin_1e12_at_phase`` 10.1 to 11.7 mV, but 7.4 mV at ss_hot, on
       ``signoff/pending`` (CI sign-off run of commit 3c426d1, model).
   * - T2
     - A clean-clone ``.ci/run`` took 280 CPU minutes and 63 minutes of wall time on eight
       cores. The flow started 15 minutes in, the two trim faults each reran the blocks
       bench at four corners, and a 2-core machine would have run past 120 minutes.
     - major
     - The lock lists the flow's rows first and the lanes next. The ``frontend`` and
       ``trim`` benches carry the front-end and trim rows at doubled wire loads and
       crossings, so ``blocks`` runs at the four corners only, and the circuit faults aim
       at the short benches. ``.ci/run`` keeps the threads in flight at or under the
       cores and prints each run's CPU against its budget. A register read crosses one
       byte (V2), and the logic fell from 1,709 to 1,059 flops.
     - The CI log of commit 3c426d1, confined to two cores: 4061 s of wall time, within
       the 100 minutes allowed, and 130 CPU minutes for the sign-off's runs with the
       planted faults, within 150. The flow took 2606 s on one thread, over its 2400 s,
       and the five faults 358 s against 300 s, both printed as unmet. On eight cores the
       run of commit 8f53702 took 1475 s of wall time.
   * - T3
     - The eye search's result depends on where the forwarded clock lands. At other skews
       than the named seed's it keeps code 2 at ss_hot, where the margin at 1e-12 is
       several millivolts lower than at code 3, and lands more than 8 ps from the best
       phase at ff_cold, because a run counted at 48 words measures the eye near 1e-4.
     - major
     - ``blocks`` trains on the model at eight skews, one in each eighth of the period from
       seed 20267, and judges each trained point on the statistical eye of its code, with
       rows on the worst margin, the worst distance from the best phase and the longest
       training. A search that ranked the codes by the deepest probe at each run's centre
       and centred the phase on the weights passing at that depth was tried four times. It
       raised the seeded margin at ss_hot from 7.36 to 9.33 mV but moved the trained
       instant at ff_cold from 7.8 to 13.7 ps from the best phase, where the row is met, so
       rx_train keeps the search by run length. Codes tied in run length are now ranked by
       the deepest probe that passes at their run's centre, which keeps code 3 at ss_hot
       and leaves the other corners' choices as they were. The ranking of every code by a
       figure that follows the margin at 1e-12 is still open.
     - ``blocks``: ``margin_1e12_at_phase`` 8.55 mV at ss_hot (7.38 mV before), and
       ``trained_margin_spread`` 11.46, 6.77, 11.41 and 9.88 mV and
       ``trained_phase_to_best_spread`` 9.7, 11.1, 8.6 and 14.9 ps at tt, ss_hot, ss_cold
       and ff_cold, ``training_spread`` at most 12,634 word clocks (``signoff sim`` at
       each corner on commit 7cb5918 outside CI, model). The missed rows stand on
       ``signoff/pending``. ``tests/test_spread.py`` covers the skews and the worst
       figures.
   * - T4
     - The statistical eye took only the 0.5 ps rms and 3 ps peak to peak stated for ideal
       bench phases, while each phase passes a slewed mixing node of 20 fF driven in
       contention and then ``clk_buf``, whose device noise and supply sensitivity nothing
       measured.
     - major
     - The ``interp`` bench takes the jitter of the sampling edge stage by stage, each
       stage's ``.noise`` at its own threshold (input held by a noiseless servo, Sparse
       solver) over its slope in the walk, in root-sum-square, at the worst setting of
       quadrant 0, and times the pair at 10 mV above and below its supply. The quadrant
       run of ``blocks`` and of the lane measures the same jitter at its own corner, and
       the statistical eye adds it to the stated 0.5 ps in root-sum-square.
     - ``interp``: ``interp_jitter_rms_ps`` 0.34, 0.48, 0.53 and 0.30 ps at tt, ss_hot,
       ss_cold and ff_cold, ``interp_supply_ps_per_mv`` +0.030, +0.091, +0.035 and
       +0.019 ps/mV (``signoff sim`` on commit 094412e, outside CI, schematic).
       ``blocks``: ``margin_1e12_at_phase`` 11.71, 7.36, 11.59 and 10.10 mV against 11.72,
       7.36, 11.64 and 10.11 mV with the stated jitter only (model), still missed at
       ss_hot and on ``signoff/pending``. ``tests/test_interp.py`` and
       ``tests/test_margin.py``: known slopes and noise give a known jitter at every
       setting, a swapped edge, a missing node and a garbled noise log fail.
   * - T5
     - The duty after ``clk_buf`` was 51.9 % at ss_hot in the interp bench and 51.6 % at
       tt in the lane, so each window was 66 to 67 ps, and no row held it.
     - minor
     - The interpolator's output stage is 5 SLVT fins up against 3 SLVT and 2 LVT fins
       down, so that it switches near half the supply, and ``clk_buf``'s input PMOS went
       from 6 to 5 fins and its output NMOS from 36 to 45.
     - ``interp``: ``interp_duty`` 49.2 to 50.7 % over the walk at every corner (CI
       sign-off run of commit 3c426d1, schematic). The blocks bench's clocking deck reads up
       to 51.0 % at ss_hot, 51.2 % with doubled wire loads and 51.8 % at a crossing, on
       ``signoff/pending``.
   * - T6
     - The reference's sense-amplifier equation predicted 11.3 ps at tt and 15.4 ps at
       ss_hot against 19.4 and 27.1 ps simulated, 41 to 43 % short at every corner,
       because it has no term for the integration up to the cut.
     - minor
     - The delay bench times the window to the cut and fits the growth of the output
       difference after it. The datasheet gives T_SA = t_int + τ·ln(ΔV/ΔV_int) with
       ΔV_int = (gm/I)·ΔV_in·(V_DD − V_bal), each term against its simulated counterpart
       (Sense-amplifier delay).
     - ``blocks``: ``tsa_integration_ps``, ``tsa_cut_dv_mv`` and ``tsa_regen_fit_ps``
       beside the terms of the equation, and ``tsa_error_pct`` of -0.4 to -8.1 %
       (``signoff sim`` at each corner on commit a3e4a78, schematic). The phase timing
       and the equation are tested in ``tests/test_slicer.py``.
   * - T7
     - The introduction of this table said that the interpolator's findings (P1, P2, P3
       and P5) were not built and not in the table.
     - minor
     - The sentence is gone, and the introduction names the reviews of the self-trained
       slice and of revision 4.
     - This table.
   * - V1
     - A voltage scan that ends at a failing depth, about 7 trim words from the centre
       codes at ss_hot, would leave its probe in the codes if the probe were written into
       them, and wake keeps every code, so the link would stay down until a cold
       training. A scan stopped at a passing depth of 2 words would return the link to
       service with every centre threshold 5 mV high, and nothing would flag it.
     - major
     - ``rx_margin`` applies the probe between the codes of ``rx_train`` and the ``trim``
       pins only while a margin command runs, and never writes it into the codes. The probe
       goes at once when the command ends, is stopped, or meets a train or wake command,
       reset or ``clock_lost``, which clears the command asynchronously because
       ``clk_word`` may have stopped. A command is accepted only with the link stopped
       after done.
     - ``logic``: case ``margin_scan`` stops the trained link, runs one command at each
       depth from +8 to -8 trim words with 16 words a step, checks the setting, word
       count and centre trims of every step, and wakes in 276 word clocks with every
       code, the CTLE code and the setting as trained. ``margin_clamp`` holds depths 127
       and -128 at the trim ends with the clamped flag and removes the probe on the
       host's stop. ``margin_refused_traffic`` and ``margin_refused_training`` refuse a
       command in locked traffic and one during the eye search, after which training
       still ends at word clock 11,931 on the same codes and setting.
       ``margin_clock_loss`` stops every clock in the second step of a scan and finds the
       trims back at their trained words while the clocks are still stopped.
       ``margin_reset`` resets in the third step of a scan and finds every code at its
       reset word. All 26 cases pass (``logic`` bench run by ``signoff sim`` at tt on
       commit 4f03f76, outside CI, model).
   * - V2
     - With the status read crossing into clk_word as a request, a stuck phase that stops
       clk2g would leave the host's read unanswered, so the state and flags that tell where
       training stopped could not be read, and an error count of 0x00FF read a byte at a
       time while one more error arrived would read as 0x01FF or 0x0000.
     - major
     - rx_regs keeps a clk_ref copy of the step, done, the time-out flag and step, the
       eye-search time-out flag and the twelve range flags, which background reads refresh.
       A read that has no answer after 63 clk_ref cycles, or that is made while
       ``clock_lost`` is set, is answered from clk_ref and sets the stale bit, STATUS bit 12.
       A read of byte 0 of ERRORS, MSB_ERRORS or an EYE_RUNS register captures the whole
       register on clk_word, and its bytes 1 to 3 come from that capture.
     - ``logic``: case ``stale_read`` stops clk2g and reads STATUS, which is answered
       64 clk_ref cycles after the strobe with the step, done and the stale bit, reads a
       trim as 0 from clk_ref, and once clk2g runs again reads the stale bit set once and
       then clear; case ``clock_lost`` reads STATUS at once with ``clock_lost`` and the stale
       bit set; case ``error_carry`` reads byte 0 of ERRORS as 0xFF, adds one error, reads
       bytes 1 to 3 as 0 from the capture and then the whole count as 0x100. All 19 cases
       pass (``logic`` bench run by ``signoff sim`` at tt on commit 5ddc7d7, outside CI, and
       in the CI sign-off run of commit 3c426d1).
   * - V3
     - ``clk2g`` divides phase 0, whose interpolator mixes ``ck(q)`` and ``ck(q+1)`` at
       quadrant q. With the setting in quadrant 1 and ``ck0`` stuck, ``clk2g`` runs,
       ``clock_lost`` stays clear and three banks decide wrongly, so a retraining times
       out in the eye search and a clock fault reads as a closed eye.
     - major
     - ``rx_logic`` takes the divide-by-two toggle of each phase after its ``clk_buf``
       (``phase_toggle``). ``rx_regs`` catches an edge of each toggle in a flop of its own
       and reads and clears it from ``clk_ref``, so no ratio of the clocks can alias it. A
       phase, or ``clk2g``, with no edge in a window of 1024 ``clk_ref`` cycles sets
       ``clock_lost`` and its own bit in STATUS byte 2.
     - ``logic``: case ``phase_watch`` sticks each of the four pins at settings 8, 24, 40
       and 56, with ``clk_ref`` at 994 MHz, and reads ``clock_lost`` and exactly the two
       stopped phases each time, with ``clk2g`` running in 8 of the 16, then finds every
       bit clear once the pin is released. With ``clk_ref`` at 500 MHz, a quarter of the
       toggles' rate, no clock is flagged. Case ``clock_lost`` reads all five bits with
       every clock stopped (the same run as V1). The bench models the toggles, and no
       bench yet drives the logic from the transistor toggles of ``rx_afe``.
   * - V4
     - The draft checked the margin scan against the statistical eye at the scan's rate
       and gave the rate that N error-free words bound as 1/(64N). A pass needs all four
       centre slicers error-free, and each decides 8 msb symbols a word, so the worst of
       them is bounded at 3/(8N), 24 times higher. The bench plays PRBS7, whose 127
       contexts are all that a step sees, while the statistical eye holds every sequence
       of the pulse response, so with nothing wrong the model's scan opened 3 to 4 trim
       words a side wider than that eye.
     - major
     - ``blocks`` compares every step of the scan with the model's expected msb error
       count over the 127 PRBS7 contexts, at each centre slicer's seeded offset, probed
       word and sampling instant, with the model's noise as a Gaussian. The rate is given
       as 3/(8N) per decision of the worst centre slicer, and the statistical eye gives
       the figure at 1e-12 only.
     - ``blocks``: at 512 words a step (7.3e-4), from 16 trim words above to 16 below,
       1003 steps over the four corners expected at most 0.1 errors, of which 7 failed with
       one error each (2.4 errors expected over them, a chance of about 1 %, six of them at
       the edge of the eye), and 967 expected at least 10, of which none passed, with
       measured counts 0.55 to 1.97 times the expected and within 3.1 √expected. The
       voltage margins agree with the model's within two words (``signoff sim`` at each
       corner on commit 75253d4 outside CI, model). ``tests/test_scan.py``: one context's
       exact share, both probe signs, the alignment with fewer errors, agreement with the
       model's own lane within 5 √expected, and garbled or missing scan lines.
   * - V5
     - The draft of revision 4 budgeted runs below what their own decks take, so the
       sum did not close (156 to 175 minutes against 150).
     - major
     - The front-end and trim rows at doubled wire loads and crossings moved to short
       benches, so six blocks runs and the trim faults' reruns left. The blocks decks run
       the shortest transient that measures their figure, the lane's deck drives its
       clocks and transmitter from behavioural sources and bisects its raw offsets from
       predicted brackets, the offset bench replays each bisection from single runs near
       a guess, and the interp bench walks one instance on a bank's clock gates.
     - The CI log of commit 3c426d1, on two cores: the lanes 400 to 486 s (500 s),
       blocks 131 to 143 s (200 s), frontend 9 to 11 s (30 s), trim 26 to 32 s (50 s),
       offset 43 to 51 s (75 s), interp 29 to 33 s (60 s) and logic 13 s (60 s), each
       within its line. The flow (2606 s against 2400 s, a run of the reduced logic) and
       the faults (358 s against 300 s) are over and printed as unmet. In the run of
       commit dbff2c2 five lanes and one blocks run were over their lines as well.
   * - V6
     - A forward step of the setting shortened one period of ``clk2g`` at tt and ss_hot
       where the change landed at some points of the cycle.
     - minor
     - Logic clocked by ``clk_word`` must allow one short period at each step.
     - No bench measures these periods.
