Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a
second reading of the plan added two more cases (B1 and B2 below). Every finding was fixed
in the plan. The table gives the failing case, its severity, the fix and the bench figure
that now covers it. A finding whose part is not built yet names its row in
``signoff/pending``.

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
       The kick is still 11.8 to 15.5 mV after three recorded attempts, so the row
       ``kick`` is pending. The lane's own eye includes it. The model's one-UI kick term is
       not built (``model_agreement`` pending).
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
       flag of adaptation is logic (``logic`` pending).
   * - R4
     - The eye budget at the slow corners did not close once ISI was counted on both sides.
     - major
     - CTLE DC gain of -5.4 dB or more at the slow corners and a budget with both sides.
     - ``lane``: ``eye_height_mv`` at ss_hot and ss_cold, ``blocks``: ``ctle_dc_gain_db``.
   * - R5
     - The model's best phase left out the clk_buf delay of 25 to 30 ps.
     - major
     - The sampling instant is referred to the ck pins and includes the clk_buf delay.
     - ``lane``: ``sample_offset_ps`` against the lane's own eye centre. The model side is
       not built (``model_agreement`` pending).
   * - R6
     - The width budget subtracted aperture and skew from a peak-distortion eye.
     - major
     - Width is judged on the slicer-input waveform, the sampling margin is budgeted apart.
     - ``lane``: ``eye_width_ps`` on the slicer-input waveform. The sampling-margin budget of
       the datasheet comes with the model (``model_agreement`` pending).
   * - R7
     - Model agreement compared a peak-distortion eye with a PRBS7 eye.
     - major
     - The model plays the lane's own symbols from idle at the lane's phase, and both leave
       out the first 32 symbols.
     - The lane leaves out the first 32 symbols in ``eye_height_mv``. The model is not built
       (``model_agreement`` pending).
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
     - Not built: the logic (``logic`` and ``offset`` pending).
   * - R10
     - Wake reloaded default outer codes.
     - minor
     - Lock changes no code.
     - Not built: the logic (``wake`` pending).
   * - R11
     - A lost phase 0 froze the time-outs and the registers.
     - minor
     - rx_regs on clk_ref with a clk2g activity detector.
     - Not built: the logic (``logic`` pending).
   * - R12
     - The lane's CPU budget was short.
     - minor
     - 9 CPU minutes a corner.
     - ``lane``: ``lane_cpu_s`` and ``cpu_s`` at every corner.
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
     - ``blocks``: ``cal_residual_mv`` with an inner-level input. The model's ``cal``
       leakage term is not built (``offset`` pending).
