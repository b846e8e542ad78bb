Design failures
===============

Each failure met while the slice was designed is kept here with its cause and fix, so the
same trap is not walked into twice. Figures are from schematic simulations in ngspice,
except in the sections on the model and the logic, which name their runs.

Channel
-------

Loss fit range
   The generator's root finder stopped at 6.9 dB because its search bracket for the skin
   resistance was too narrow. The bracket was widened, and the 8 GHz loss now solves to
   7.10 dB.

Skin-effect fit
   Three parallel R-L branches followed the square-root rise of the resistance only within
   about 6.5 %, because the lowest branch corner sat above the band. Four branches at 0.05,
   0.4, 3 and 25 GHz bring the fit within about 2.2 % from 0.1 to 20 GHz.

Differential impedance
   With a 50 Ω lossless odd mode the lossy trace measured 123 Ω differential at 8 GHz and
   its return loss fell to 9.3 dB. The odd mode was lowered to 40 Ω, which gives 100.7 Ω at
   8 GHz and a return loss of 12.4 dB or more.

AC measure in the loss deck
   ``meas ac ... find vdb(outp,outn)`` failed in ngspice. The deck now evaluates a single AC
   point at 8 GHz with ``let``.

Front end
---------

Inverting CTLE
   The first AC run showed a DC gain of -0.76 because each input device's drain was on the
   output of the same name. The drains were crossed.

Degeneration too small
   With RS = 1 kΩ the DC gain was -2.4 dB at tt and the code-7 peaking only 5.9 dB at tt
   and 4.6 dB at ff_cold, because the pair's gm (6.3 mS) was above the hand estimate.
   RS = 1.33 kΩ gives -4.0 dB and 7.5 dB.

Calibration switch leakage
   A 128-fin PMOS alone left 3.6 mV of a ±75 mV input at the shorted outputs at ss_hot,
   because the NMOS half barely conducts at a 0.5 V common mode. A 256-fin PMOS with a
   32-fin NMOS leaves 1.8 mV, at the cost of 1 ps of output time constant.

Pad capacitance short
   The clamp pair adds only 0.35 fF, so a 138 fF ideal capacitor left the pad at 138.5 fF
   instead of 150 fF. The capacitor is now 149.5 fF.

Cells of the front-end bench
   The frontend bench was first listed with ``pad_term`` and ``ctle`` alone, and its AC
   deck stopped on an unknown subcircuit, because signoff hands a command bench only the
   cells that it lists and the AC and DC decks load the CTLE with twelve slicers held in
   precharge. The bench now lists ``slicer`` as well, and the trim bench ``sr_latch``
   beside ``slicer`` and ``trim_dac`` for the latch that its slicer drives.

Slicer and trim
---------------

High output drooped
   The output that should stay high fell to 0.30 V during evaluation, because the 10-fin
   input pair overpowered a 6-fin cross-coupled PMOS. The PMOS was raised to 16 fins and
   the tail resized, and the high output now dips to about 0.40 V at ss_hot.

Latch hysteresis
   The slicer threshold moved by ±4 mV with the previous state of the SR latch, because
   the channel charge of the stacked NAND input device depended on q. The input devices
   were moved to the bottom of the stacks, which leaves 0.04 mV.

Trim current starved
   The full-scale trim current collapsed behind 6-fin clock switches. They are 14 fins now.

Trim carries
   The 7 to 8 step was non-monotonic because 1-fin code switches starved bits 3 and 4, and
   the 63 to 64 step was 8 to 12 mV because each switched drain node shared its wire charge
   with the slicer output. Moving the switch below the source left floating nodes and a
   ±132 mV offset at code 0. Each bit now switches the gate of its source through a pass
   device scaled with the weight, and the bias lines are decoupled.

Threshold expansion at full scale
   Code 127 moved the threshold beyond 600 mV, because the input pair compresses at large
   inputs while the trim current does not. The tail was raised to 20 fins, and the drop of
   the 14-fin clock switches now compresses the full-scale current, so code 127 sits near
   300 mV.

Kick on the next bank
   The kick that bank k+1 integrates in the first 20 ps of its window is 11.8 to 15.5 mV
   over the corners, against a budget of 3 mV. Three attempts are recorded. Each was run
   with the real CTLE and twelve slicers, and none was adopted.

   1. Neutralisation. Capacitors from each output to the opposite input sized to the
      input devices' Cgd (0.12 fF) are in the design. Raising them to 0.2 to 0.5 fF, or
      replacing them by dummy devices of 3 to 30 fins, brought the kick down to 4.6 mV at
      best, while adding up to 1.2 fF per side of CTLE load. Most of the kick is the
      channel charge of the input device whose output went low, which a capacitor does
      not cancel.
   2. Delayed precharge. Gating the precharge devices by a locally delayed copy of
      ``cka`` moves the precharge 15 to 30 ps into the next bank's window, after it has
      decided. It only halved the kick (6.4 to 7.5 mV), because half of it is released
      when the tail turns off and the low output floats up about 0.2 V. It also let a
      5 mV decision flip at ss_hot when a -150 mV symbol followed 30 ps into the window,
      because the frozen, partly reversed outputs held the latch's reset input low.
   3. Delayed tail and precharge. Gating the tail by the delayed clock too brought the
      kick to 0.95 to 1.58 mV at every corner, but the slicer then keeps evaluating for 20
      to 35 ps after its window, and at ss_hot a 5 mV decision was flipped by the
      following symbol at every reversal time tried.

   None of the three was adopted, and the same stress case (5 mV decision, -150 mV
   symbol 30 ps into the window) drove q of the unchanged slicer down to 0.88 of vdd at
   ss_hot, a case that the hold bench below now covers. The third repair of that entry
   switches the input pair off at its cut, so nothing of the pair moves when the window
   closes, and the kick fell to 0.17 to 0.26 mV at every corner. The row ``kick`` is met.

Delay timed on the common-mode fall
   The delay bench timed the window start to outn at half the supply. With a 5 mV input
   both outputs fall together and pass half the supply 6 to 8 ps into the window, before
   regeneration has built any difference, so ``tsa_error_pct`` (+176 to +437 %) compared
   the equation with another event. The bench now times the output difference to the
   equation's ΔV (half the supply) and q of the SR latch to half the supply. At ss_hot
   these are 33.6 ps and 32.1 ps at 5 mV, against 36.7 ps from the equation.

Decision flipped by the following symbol
   The hold bench follows a 5 mV decision of either sign with the largest code-7 CTLE
   output of the corner (292 to 334 mV), switched 10 to 50 ps into the window. The input
   pair drives the outputs for the whole window and the aperture centre is only 4.1 to
   8.1 ps after the window opens, so the opposite symbol flips the decision at 10 ps at
   every corner, at 20 ps at ss_hot and ss_cold, and at 30 ps at ss_hot (2, 6, 4 and 2 of
   12 decisions at tt, ss_hot, ss_cold and ff_cold). Three repairs were tried on the
   slicer, and the third is in the design.

   1. Input pair cut off after the aperture. Switches between the input-pair drains and
      the outputs, opened by a delayed inverse of ``ckb`` (three small inverters, 11 to
      18 ps after the window opens), held every decision at every corner with wire 1, and
      with the cross-coupled PMOS at 8 fins and the NMOS at 4 the race at ss_hot was
      39.9 ps. The trim current kept flowing after the cut, though, so the trim step grew
      to about 10 mV and the threshold search failed beyond code 32.
   2. Trim behind the cut. With the trim on the input-pair drains (two new slicer ports),
      the step at the 63 to 64 carry was still 8.5 mV and code 127 was out of reach at
      ss_hot. The race bench also decided its first -5 mV window wrongly, because the
      input builds a difference only about its own size before the cut, and a 1.4 mV
      imbalance of the precharged outputs outweighed it.
   3. Input pair cut and switched off, trim cut with it. Three inverters from ``ckb``
      open the drain switches and a separate tail switch of the input pair 8.9 to 11.9 ps
      after the window opens (13.4 ps at ss_hot with wire 2), so the pair draws no current
      after the cut and its drains, clamped to the supply, do not move when the window
      closes. The switches close again only after ``ckb`` falls. The trim's clock switches
      are driven by a copy of the same chain, so the trim current stops with the pair.
      The cross-coupled devices went to 8 fins (PMOS) and 4 fins (NMOS), since they no
      longer hold against the pair. The short integration first made the 63 to 64 carry
      non-monotonic (-0.9 mV at ss_cold), because the drain kick on the source gates has
      no time to settle, and a capacitor on each gate in proportion to its weight
      (0.05 fF a unit) restored it. With the NAND latch on the outputs, the race bench
      decided its first -5 mV window wrongly. Its operating point left q at 0.3 V, and as
      q settled just before the window it kicked the precharged outputs apart by 2.4 mV.
      The latch now reads the outputs through two inverters and holds the decision in a
      NOR latch, so its own swing never reaches the slicer.

   The third repair gives the figures below (wire 1, and wire 2 in parentheses).

   ======== ===== ============= ============= =========== ============ ==========
   Corner   Flips Trim span, mV Trim step, mV Race, ps    Kick, mV     Pulse, ps
   ======== ===== ============= ============= =========== ============ ==========
   tt       0 (0) 286 (269)     2.39 (2.66)   24.6 (28.3) 0.25 (0.24)  6.0 (6.8)
   ss_hot   0 (0) 308 (285)     3.45 (3.77)   33.3 (38.6) 0.23 (0.26)  8.7 (9.6)
   ss_cold  0 (0) 267 (248)     2.32 (2.42)   29.9 (34.4) 0.17 (0.19)  7.5 (8.4)
   ff_cold  0 (0) 304 (285)     2.38 (2.74)   19.6 (22.6) 0.17 (0.18)  4.7 (5.3)
   ======== ===== ============= ============= =========== ============ ==========

   No step of the trim is negative (the smallest, 0 mV, lies between -0 and +0). The
   reference resistor went from 90 kΩ to 180 kΩ, so the mean step is 2.1 to 2.4 mV
   instead of the nominal 2.5 mV. The aperture centre is 4.1 to 5.9 ps after the
   window opens (6.6 ps at the slow corners with wire 2). The hold margin is thin at
   ss_hot with wire 2, where an opposite symbol switched 9 ps into the window still flips
   the decision (at wire 1 it holds from 9 ps on at ss_hot and from 6 ps on at ff_cold).
   The slicer has 23 transistors instead of 12, the trim 75 instead of 71 and the latch
   12 instead of 8. The kick of the entry above falls to 0.17 to 0.26 mV, because
   nothing of the input pair moves when the window closes.

Delay bench operating point after the cut
   The delay bench's operating-point copy holds both clocks high, which in the repaired
   slicer is the state after the cut with the input pair off. Its ``tsa_gm_in_us`` read
   0.007 to 0.24 µS and ``noise_estimate_mv`` 143 to 774 mV, and the model would have
   taken that noise for its decisions. The copy now holds the slicer's internal ``cut``
   node at the supply for the start of evaluation (815 µS at tt) and releases it for the
   regeneration terms, which the latch then sets alone, as it does after the cut.

Delay equation without the cut
   The reference's equation, C·\|Vthp\|/I + τ·ln(ΔV/ΔV0), fell 41 to 43 % short of the
   simulated delay at every corner, because it starts regeneration from ΔV0 (4.1 to
   6.3 mV) less than 1 ps into the window, while the input pair drives the outputs until
   the cut, 8.6 to 12.2 ps in. Two forms with an integration term were tried before the
   one in the datasheet (Sense-amplifier delay). Their figures are computed from the
   printed terms of the blocks runs that the datasheet names.

   1. Linear integration. ΔV_int = gm·ΔV_in·t_int/C, with gm and C at the start of
      evaluation, gives 63 to 74 mV against the 8.2 to 16.9 mV that the outputs hold at
      the cut, and the delay comes out 23 to 32 % short. The arm current collapses as
      the outputs fall toward V_bal, and the pair's differential current collapses with
      it, so the difference follows the charge drawn and not the time.
   2. Charge ratio with the reference's τ. ΔV_int = (gm/I)·ΔV_in·(V_DD − V_bal) is within
      15 % of the difference at the cut except at ss_hot, but τ = C/gm of the latch one
      PMOS threshold below the supply, driven in common mode, left the delay 14.2 % short
      at ss_hot (1.7 to 6.8 % elsewhere). That operating point lies far above the level from which the latch
      regenerates, and the common-mode C leaves out the Miller capacitance of the
      cross-coupled pair.

   The design takes τ from the latch alone at V_bal, driven in antiphase, which is within
   2 to 4 % of the fitted τ and leaves the equation 0.4 to 8.1 % short. At ss_hot ΔV_int
   is still 45 % above the simulated difference at the cut. It was left, because gm/I is
   taken at one operating point and the row that prints ``tsa_error_pct`` has no limit.

Trim weights switched at their sources
   To cut the lane's CPU (the twelve trim DACs are 900 of its 1720 transistors), each
   weight's gate was tied to its side's bias line and a switch, sized with the weight,
   was put under its source, which removes the fourteen gate switches and seven
   inverters of each DAC (75 to 47 transistors). Code 0 then sat at -100 mV at tt and
   -96 mV at ss_cold, with the span and steps intact around it, and RVT switches did
   not move it. The open weights' source nodes float: they charge from the sum node in
   every window and discharge into it when the sum node is cleared in precharge, a
   charge pump on the active side only. The gate switches stay, and this is the same
   charge sharing that ruled out switched drains.

Trim current for the larger input pair
   The 20-fin input pair of revision 3 (see Margin at 1e-12 below its goal) doubles the
   slicer's gm, so the same trim current moved the threshold half as far: a span of
   123 mV and a mean step of 0.97 mV at ss_hot. With the reference at 105 kΩ instead of 220 kΩ, the
   8-fin clock switches held the doubled current back (a span of 197 mV at ss_hot), and
   12-fin switches restore a span of 203 to 275 mV at the locked corners.

Carries with bit 6 on
   With the doubled current the heaviest step reached 4.11 mV at the slow, hot crossing
   with -15 % passives (the 63 to 64 carry) and 4.08 mV at the fast, hot crossing with the
   low supply (the 95 to 96 carry), against the specification's 4 mV. A bit-6 source one
   fin short brought the first to 3.84 mV but left the second at 4.08 mV, and references
   of 115 kΩ and 120 kΩ moved the 95 to 96 step by less than 0.1 mV, so the excess does
   not scale with the current. The lower bits weigh more only while bit 6 is on. As the
   sum node rises at the window's start, each source's drain capacitance kicks its gate,
   and the kick reaches every other gate through the shared bias line, whose 20 fF held
   it. With 200 fF on each bias line the excess halves, and with bit 6 back at 64 fins
   the largest measured step is 3.03 mV at ss_hot, 3.34 mV at the slow crossing and
   3.54 mV at the fast one (blocks runs outside CI). The bias line now settles in about
   4 ns, and over 6 ns of windows at ss_hot it drifts by 0.03 mV (0.15 mV with 20 fF), so
   the lane's first symbols see the same trim as its last.

Clocking and demux
------------------

Clock duty under the real load
   clk_buf was first sized for 0.5 fF per clock input and gave 51.3 % duty under the real
   load of about 14 fF, which is mostly NMOS tail gates and loads the falling edge more. A
   6-fin input stage and a 24-fin PMOS with a 36-fin NMOS output give 49.9 to 50.0 %.

Demux operating point
   The operating point of demux2 failed through gmin, source stepping and the transient
   operating point, ending in NaN, because the held nodes of the C2MOS latches had no DC
   path. Each held node carries 50 MΩ and each stack node 1 GΩ, scaled by rspread, which
   droops a held node by less than 15 mV in 375 ps.

Simulation aids in demux2
   The resistors of the entry above are parts that no layout would draw, and they set the
   droop that the hold budget is judged on. They were removed, and every bench that holds
   demux2 now starts its transient with ``uic``. The start from zero stretched the first
   ph0 period of the buffer bench to 52.3 % duty at tt, so the duty is read from 100 ps on
   and that run lasts 600 ps. The demux keeps 0 errors with at least 234 ps of setup and
   256 ps of hold at every corner and wire load.

Half-rate chain at wire=2
   With doubled wire loads the half-rate enable stuck and clk2g stopped, because each
   retimer's two buffer inverters took longer than the 62.5 ps between phases. Each
   retimer now reads the held node of the flop before it.

Operating point with the phase toggles
   A walk outside CI added a ``clk_toggle`` to the ``interp`` bench's lumped bank load to
   see its effect on the duty. The spacing deck, which starts from an operating point,
   stopped at every corner with NaN on ``vdd_clk``, because the toggle's held and stack
   nodes have no DC path while their latch is shut. The toggle stays out of that load,
   whose duty it moves by less than 0.015 % (the walk deck, which did converge, gave 49.21
   to 50.65 % over the corners), and the lane and the buffer deck that hold it start with
   ``uic``.

Phase interpolator
------------------

Duty that follows the weight
   The first interpolator filtered each phase through 4 kΩ and 8 fF and mixed with LVT
   switches on both sides. At tt the duty after clk_buf went from 50.6 % at weight 0 to
   59.3 % at weight 8, because the NMOS units win the contention between the two sides
   and move the rising and falling blends apart. Changing the series input devices
   only moved the whole curve. SLVT PMOS switches halved the rise, and SLVT PMOS with
   RVT NMOS switches and a 5:3 output stage hold 50.15 to 50.65 % at tt.

Filtered phases that do not reach the rails
   With the filters at 6 kΩ and 8 fF behind 2-fin selects and mixer inputs of 40 and 28
   fins, the select and the mixer gates formed a second filter, and the mixer inputs
   swung only 0.18 to 0.50 V. Their mean level drifted for more than two periods after a quadrant
   change, so the step into weight 0 read 1.1 ps after two periods and 3.2 ps settled.
   The selects went to 4 fins, later 8, and the mixer inputs to 24 and 20 fins.

Ramp inverters in place of the filters
   A version with a 1-fin inverter and capacitor ramping cka, ckc and the selected odd
   phase, and the mixer driving clk_buf directly (60 transistors), gave ramps that did
   not reach the rails in a half period. The ramp nodes then settled like integrators,
   the duty after clk_buf was 56 to 68 % at tt, and faster ramps left steps of up to
   12 ps. It was dropped for the filters.

Short pulses at a quadrant change
   At a quadrant change the leading side takes over the trailing side's phase while
   the weights move to it. With both sides switched at once, the half-switched selects
   and weights left a 105 ps pulse at tt (2-fin selects) and a 9 ps glitch (6-fin
   selects). The trailing side's selects now follow q1 and q0 through 30 kΩ and 2 fF,
   so both sides carry one phase while the weights move, and the shortest pulse at tt
   was 118.0 ps with 4-fin selects. At ss_hot it was 106.6 ps, an output fall 39 ps
   after the change from 47 to 48, because the leading side's mixer gate still held
   its old phase when the weights reached it. Selects of 8 fins give 120.4 ps at tt,
   110.7 ps at ss_hot and 112.9 ps at ss_cold, still under 115 ps at both slow corners.
   Mixer inputs of 16 and 14 fins reached 114.3 ps at ss_hot but compressed the weights
   into 7.2 ps steps. Delaying the weights through 20 kΩ and 2 fF as well, with the
   trailing selects behind 60 kΩ, brought ss_hot down to 89 ps and was reverted.

   With the SLVT mixer inputs of the next entry and a 10 fF mix node the pulse stayed at
   113 to 114 ps at both slow corners. Leading selects of 16 fins gave 114.5 ps at
   ss_hot, and 4-fin drivers of q1n and q0n 114.3 ps. The weights are now delayed by 5 kΩ
   and a capacitor that is trimmed by the gate load of each bit (0.8, 1.5, 1.9 and 2 fF
   for w3 to w0), about 10 ps at tt and equal for the four bits, so the leading side's
   gate has left its old phase before it takes 15 more units, and a carry passes through
   no intermediate weight. The trailing selects keep 30 kΩ. A 10 kΩ delay fixed the
   change from 47 to 48 (118.9 ps at ss_hot) but left 105.6 ps at the change from 15 to
   16, where the later weights land while an output edge is under way, and the leading
   side's inner nodes, held near the rails while only its fixed unit conducts, push the
   mix node back. Equal 2 fF capacitors behind 5 kΩ gave 117.7 ps at ss_hot and 119.5 ps
   at ss_cold, and the trimmed ones 120.4 ps at ss_hot and 120.6 ps at ss_cold.

Linearity against the passive spread
   The filters set the blend, and their time constant moves with rspread times
   cspread, from 0.72 at ff_cold to 1.32 at the slow corners. With 6 kΩ the largest step
   was 5.3 ps at tt, 6.1 ps at ss_cold and 8.0 ps at ff_cold, where the deviation was
   5.9 ps. With 7 kΩ ff_cold improved only to 6.9 ps.

   The two corners fail for different reasons. At ff_cold the filtered edges are fast
   against the 62.5 ps between the phases, and the steps peak at weights 4 to 6. At
   ss_cold the LVT mixer inputs get little overdrive from the filtered phase, so each
   side's conductance saturates as units are added, and the steps grow towards weights
   0 and 15 (6.1 ps at the quadrant change). More filtering alone therefore trades one
   corner for the other. Each figure below is from the interpolator bench's walk at that
   corner.

   .. list-table::
      :header-rows: 1

      * - Change from the 6 kΩ design
        - Largest step
        - Result
      * - filters of 8 kΩ
        - 5.8 ps at ff_cold, 7.1 ps at ss_cold
        - pulse 106.6 ps at ss_hot
      * - LVT mixer inputs of 48 and 40 fins
        - 7.9 ps at ff_cold, 5.5 ps at ss_cold
        - the ss_cold steps no longer grow at the ends, 0.032 pJ/bit at ff_cold
      * - mix node of 10 fF
        - 6.9 ps at ff_cold, 7.0 ps at ss_cold
        - ff_cold worse than with 8 kΩ, ss_cold no better
      * - SLVT mixer inputs of 24 and 20 fins, 7 kΩ
        - 6.1 ps at ff_cold, 4.8 ps at ss_cold
        - 0.031 pJ/bit at ff_cold
      * - SLVT inputs of 20 and 17 fins, 8 kΩ
        - 5.5 ps at ff_cold, 4.8 ps at ss_cold, 4.9 ps at ss_hot
        - step from weight 0 to 1 of −0.5 ps at ss_hot
      * - SLVT inputs of 20 and 17 fins, 6.5 kΩ, mix node of 10 fF
        - 5.7 ps at ff_cold, 5.4 ps at ss_cold
        - step from weight 0 to 1 of 0.06 ps at ss_hot
      * - SLVT PMOS and LVT NMOS inputs (20 and 24 fins)
        - 6.2 ps at ff_cold, 5.1 ps at ss_cold
        - duty 45.4 % at ss_hot and 44.7 % at ss_cold, pulse 104 ps
      * - SLVT inputs of 20 and 17 fins, 5 kΩ, mix node of 20 fF
        - 5.9 ps at ff_cold, 5.4 ps at ss_cold, 5.1 ps at ss_hot
        - kept
      * - as kept, mix node of 24 fF
        - 5.4 ps at ff_cold, 7.4 ps at ss_cold
        - the ss_cold walk no longer spans one period (252.8 ps)

   The step from weight 0 to 1 at ss_hot depends on the swing at the mixer gates. With
   8 kΩ they swing only 0.27 V, and the trailing side's first unit adds nothing (0.03 ps
   in a run at fixed settings), because its SLVT NMOS input still conducts at the bottom
   of the trailing phase. NMOS switches of LVT or SLVT made the step negative, and SRAM
   ones made the falling edge step backwards. The 5 kΩ filters keep the swing, and the
   20 fF mix node, which the two sides charge over about one phase step, straightens the
   blend at ff_cold without slowing the filters. SLVT inputs of 17 and 14 fins brought
   ff_cold to 5.95 ps but ss_cold back to 6.07 ps, so the inputs keep 20 and 17 fins.

   ``signoff sim`` of the interp bench then gives, at tt, ss_hot, ss_cold and ff_cold, a
   largest step of 5.17, 5.11, 5.40 and 5.87 ps, a smallest step of 2.94, 1.10, 2.66 and
   2.79 ps, a deviation of 1.78, 2.79, 2.39 and 3.73 ps and a shortest pulse of 121.5,
   120.4, 120.6 and 121.1 ps. The spacing of the four outputs is within 0.08 ps. The
   interp bench takes 71 to 80 s of ngspice CPU, against 54 s at tt before. The blocks
   bench at tt keeps its clock and margin rows with this interpolator: duty 51.55 % and
   skew 0.14 ps under the real clock loads, window race 25.6 ps, no hold flips, kick
   0.002 mV, margin 12.7 mV at the lane's phase and 11.8 mV at the trained code and
   setting, trained phase 4.9 ps from the best, and training in 11931 word clocks. Its
   quadrant transfer for the model runs from 102.4 ps at weight 0 to 165.1 ps at weight
   0 of the next quadrant.

Duty across the corners
   The switch flavours and the 5:3 output stage centred the duty after clk_buf at tt
   (50.15 to 50.65 %), but the balance of the two sides moves with the corner. The worst
   duty was 48.51 % at ss_hot, 48.95 % at ss_cold and 51.14 % at ff_cold, against
   50 ± 1 %. With the SLVT inputs and the 20 fF mix node a 5:3 output stage put every
   corner high (51.08 % at tt, 52.55 % at ss_hot), and 5:4 every corner low (48.0 to
   49.1 %). A 6:4 stage gives 50.62 % at tt, 50.69 % at ff_cold, 48.81 % at ss_cold and
   51.85 % at ss_hot, which is closer to 50 % at tt and ff_cold and further at ss_hot. The
   ss_hot and ss_cold figures are still outside 50 ± 1 %. Under the real slicer, trim
   and demux loads of the buffer bench, the duty is 51.55 % at tt (51.50 % before).

Energy at ff_cold
   The mixer inputs never settle at a rail, so both halves of the mixer conduct through
   much of each period. The four drew 0.0178 pJ/bit at tt and 0.0238 pJ/bit at ff_cold,
   counting the charge that a driver of the ck pins would supply, against 0.02 pJ/bit.
   Mixer inputs of 24 and 20 fins lowered it from 0.022 pJ/bit at tt. The SLVT inputs
   conduct more at mid swing, and the 20 fF mix node is charged every period, so the
   four now draw 0.0232 pJ/bit at tt, 0.0192 at ss_hot, 0.0181 at ss_cold and 0.0291 at
   ff_cold. The plan's 0.02 pJ/bit is unmet at tt and ff_cold. Halving the output stage
   saved only 0.0002 pJ/bit.

Operating point of the lumped clock deck
   In the CI sign-off run of commit 8be4060 the blocks bench stopped at ss_cold, with and
   without doubled wire loads, because the deck of the clock buffers on lumped loads found
   no operating point with the interpolators' input filters held at half the supply. The
   deck now starts from those values without an operating point (uic), as the buffer and
   demux decks do. At tt the buffer edges after the first 500 ps, where the bench measures,
   moved by at most 0.02 ps.

Edges at the border of a measuring window
   The interpolator bench first took the one rise in the second period after each
   change. An output still settling after a change ran a few ps short of a period and
   put two rises in a window at ss_hot. Each window now runs 10 ps past the period and
   takes its last rise and fall, which still show the setting, since the path from the
   setting pins through the mixer and clk_buf takes longer than 10 ps.

Duty read on a disturbed fall
   In the CI sign-off run of commit b84d238 the duty of 51.85 % at ss_hot came from
   setting 32. Its window paired a settled rise with the fall that ended the first high
   pulse after the quadrant change, 135 ps long, and the setting settles at 51.02 % when
   it is held ten periods. After a quadrant change the output edges at ss_hot still move
   by up to 0.3 ps in the second period and settle within 0.05 ps some 600 ps after the
   change, after a weight step some 250 ps after it, and after the start from the
   operating point only in the fourth period. The walk now holds a quadrant change four
   periods, a weight step two and the first setting four and a half, and measures each
   setting in the last period before the next change (from 10 ps before it). Every change
   after the first still falls at the same point of the bench period.

Duty against a capacitor
   The interpolator bench loaded clk_buf with a 19.4 fF capacitor and each ck pin with
   one instance. At setting 0, clk_buf with its 24-fin PMOS and 36-fin NMOS output
   shortened the high time after the interpolator by 1.2 % at tt, 1.7 % at ss_hot, 1.5 %
   at ss_cold and 0.9 % at ff_cold on the capacitor, but by only 0.3, 0.5, 0.3 and 0.2 %
   under the real bank loads of the buffer deck, because the gates of the slicer tails
   and trim switches load the falling edge more than a capacitor of the same charge. The
   bench therefore read about 1 % under the slice at every corner (50.53 % against
   51.55 % at tt). The buffer now drives the bank's clock gates by kind, all SLVT: 252
   NMOS fins of tails and trim switches, 36 PMOS fins of precharge devices, 27 fins each
   of the first inverters of the cut chains, and 1.5 fF for the demux and wires. It takes
   19.3, 16.8, 16.7 and 23.0 fF of charge a rise at tt, ss_hot, ss_cold and ff_cold,
   against 19.4, 16.9, 16.7 and 22.9 fF under the real loads, and shortens the high time
   by 0.4 and 0.3 % at tt and ff_cold, within 0.1 % of the real loads. In rx_afe every pin
   also feeds three more interpolators, whose input filters sag the pin and raise the
   duty by 0.06 to 0.13 %. One filter branch of three times the capacitance and a third
   of the resistance on each pin gives the duty of a run of the four instances within
   0.01 %.

Duty after the interpolator at every corner
   The duty after clk_buf follows where the interpolator's output stage switches on the
   slowly ramping mix node. Near half the supply the duty changes least with the weight
   (about 1 % over a quadrant at the slow corners and ff_cold, 0.5 % at tt), and a
   threshold 0.02 of the supply away from there moves it by 1.1 to 1.2 % at tt and
   ff_cold and by 1.4 to 1.7 % at the slow corners, where the mix node swings least and
   ramps slowest. The LVT output stage of 6:4 fins switches above
   half the supply and puts ss_hot about 1 % above the other corners. Static runs at the
   16 weights of quadrant 0 on the bank's clock gates gave these ranges of the duty
   after clk_buf over tt, ss_hot, ss_cold and ff_cold: LVT 4:4, 48.3 to 50.1 % (ss_hot
   48.3 to 49.6 %); LVT 4:6, 45.8 to 49.5 % (four weights); LVT 5:4, 49.5 to 51.1 %; LVT 10:8,
   49.5 to 51.2 %; SLVT 4:4, 47.4 to 50.0 %; SLVT 5:4, 49.3 to 50.8 % (ss_cold lowest,
   centred 0.4 % under tt); SLVT 9:7, 49.5 to 51.1 %; SLVT 11:8, 49.8 to 51.6 %. An SLVT
   PMOS with an LVT share of the NMOS (SLVT 5 fins against SLVT 3 and LVT 2) lifts the
   threshold at ss_cold against ff_cold and brought the centres of the four corners
   within 0.3 % (49.3 to 50.7 % over ten weights). With that stage the corners still
   differ, so clk_buf's input PMOS went from 6 to 5 fins, which lengthens the high time
   most where the interpolator's edges are slowest (0.9 % at ss_hot, 0.6 % at ff_cold),
   and its output NMOS from 36 to 45 fins takes back the excess at tt. Each line below is
   the interp bench's walk at that corner, the lowest and highest duty over the 65
   settings, with the bench of the two entries above (2 ps steps unless stated).

   .. list-table::
      :header-rows: 1

      * - Change from the design of the CI run
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
        - Result
      * - none, bench as in the CI run of commit b84d238
        - 50.62 %
        - 51.85 %
        - 48.81 %
        - 50.69 %
        - missed at ss_hot and ss_cold
      * - none
        - 51.46 %
        - 52.53 %
        - not run
        - not run
        - missed
      * - output stage SLVT 5:4, clk_buf output NMOS 38 fins
        - 49.76 to 50.49 %
        - 49.10 to 50.63 %
        - 48.93 to 50.30 %
        - 49.57 to 50.73 %
        - missed at ss_cold (quadrant 2, weight 12)
      * - output stage SLVT 5 against SLVT 3 and LVT 2, clk_buf as built
        - 49.75 to 50.49 %
        - 49.04 to 50.57 %
        - 49.10 to 50.48 %
        - 49.50 to 50.69 %
        - met, 0.04 % from the bar at ss_hot
      * - as above, clk_buf input PMOS 5 fins, output NMOS 44 fins
        - 49.87 to 50.60 %
        - 49.31 to 50.83 %
        - 49.32 to 50.69 %
        - 49.52 to 50.72 %
        - met; the buffer deck read 51.07 % on phase 0 at ss_hot
      * - as above, output NMOS 46 fins
        - 49.74 to 50.47 %
        - 49.17 to 50.69 %
        - 49.19 to 50.56 %
        - 49.40 to 50.60 %
        - met
      * - as above, output NMOS 45 fins, 2.5 ps steps
        - 49.80 to 50.52 %
        - 49.22 to 50.76 %
        - 49.24 to 50.62 %
        - 49.45 to 50.66 %
        - kept

   The highest duty is at weight 0 at every corner, where the trailing side carries no
   unit, and the lowest at weights 10 to 12. The quadrants differ by up to 0.3 % at the
   slow corners (quadrant 2 lowest), which static runs at quadrant 0 do not show.

   ``signoff sim`` of the interp bench with the kept design gives, at tt, ss_hot, ss_cold
   and ff_cold, a largest step of 5.31, 5.17, 5.43 and 5.63 ps, a smallest step of 2.90,
   1.31, 2.70 and 2.85 ps, a deviation of 1.72, 2.96, 2.35 and 3.39 ps, a shortest pulse
   of 121.7, 119.4, 120.9 and 121.1 ps and a duty of 50.52, 49.22, 49.24 and 50.66 %, so
   the new row ``interp_duty`` and the four rows before it hold at every corner. The
   instance has 57 transistors. The four draw 0.0235 pJ/bit at tt and 0.0195 pJ/bit at
   ss_hot against 0.0232 and 0.0191 pJ/bit for the design of the CI run on the same
   bench, since the SLVT output stage conducts longer on the mix node's ramp, and 0.0182
   and 0.0296 pJ/bit at ss_cold and ff_cold. The clocking benches of the blocks bench,
   run alone (buffer deck under the real loads, interpolators at setting 0), read a duty
   of 50.64, 50.84, 50.75 and 50.73 % at tt, ss_hot, ss_cold and ff_cold, a skew of 0.14,
   0.38, 0.30 and 0.13 ps (0.81, 0.91, 0.77 and 0.71 ps with 10 % more load on one phase),
   an insertion delay of 101.9, 128.3, 124.4 and 81.5 ps and a slicer window of 64.0 to
   64.4 ps. At tt and ss_hot they read 51.55 and 52.78 % (from 500 ps on), 0.14 and
   0.39 ps and 101.4 and 127.0 ps before. The demux kept 0 errors with at least 238 ps of
   setup and 256 ps of hold.

Duty of the buffer deck from an unsettled period
   The buffer deck runs 1.1 ns from zero, and the clocking bench took the duty from
   500 ps on. At ss_hot the interpolators' high time still falls by 0.5 ps over the
   period after that, so phase 0, whose one whole period after 500 ps is its second,
   read 51.00 % with the kept design where the last high pulse of the run gives 50.82 % and
   the other phases 50.80 to 50.84 %. The bench now takes each phase's duty from its last
   whole high pulse. The slicer window of the same bench came out 250 ps low at ss_hot
   (-181 ps), because the fall of phase k wrapped past the period before the rise of
   phase k+1; it is now taken within half a period (64.4 ps).

Pulses at other points of the output cycle
   A walk that held each quadrant change three and a half periods put those changes half
   a period later in the bench period. With the design of the CI run on the bank's clock
   gates, the change from 63 to 0 then left a low pulse of 107.5 ps at tt and 105.7 ps at
   ss_hot, and the change from 31 to 32 a high pulse of 114.0 and 112.2 ps, against
   115 ps. The bench keeps every change at one point of the bench period, as the row
   reads, so each quadrant change meets only four points of the output cycle, where the
   kept design leaves 119.4 ps or more. In the slice the setting flops are clocked
   through the interpolator itself, so the change lands at one point of the output cycle
   that the logic's clock path sets and that no bench measures. This is not mended.

Periods of the logic's clocks at a step
   The documents said that a forward step of the setting lengthens one period of
   ``clk2g`` and ``clk_word``. A run outside the benches, of the four interpolators with
   clk_buf, the phase toggles and demux2 wired as in rx_afe and the setting stepping from
   63 to 0 at other points of the ck0 period, showed one ``clk2g`` period shortened at tt
   and at ss_hot. Each interpolator meets the quadrant change at another point of its own
   cycle and ``clk2g`` is retimed to phase 3, while the interp bench lands every change at
   one point of its period. The claim was withdrawn from the datasheet, the README and
   rx_phase; the circuit and the logic are unchanged, and no bench measures these periods.

Benches
-------

Parameters in ``.control``
   ``tran {tstop}`` inside ``.control`` does not evaluate parameters. The decks put
   ``.tran`` in the netlist and call ``run``.

Parameter overridden by the deck
   The hold deck first gave the opposite amplitude a default in its own ``.param`` line,
   which comes after the values that the bench inserts, so every run used the default
   150 mV. The deck now leaves out each parameter that the bench passes, and the bench
   checks the amplitude on the input that the deck wrote.

Kit device names
   PMOS lines named ``P...`` were rejected, because the PDK's OSDI devices must start
   with N.

Lane
----

Operating point of the whole slice
   The lane's operating point failed through gmin and source stepping, because the SR
   latches, flops and divider are bistable with both inputs inactive. The lane now starts
   with ``uic``, its slow nodes set to their operating point (see below), and idles the
   transmitter for 0.6 ns while the clocks settle.

Bank map cut short
   With the forced-level run stopped at 1.7 ns, the second-last ``clk2g`` cycle still held
   decisions from power-up at ss_cold, and ``bank_map_errors`` read 1 (2 at wire 2) although
   the last cycle mapped every bank correctly. The run was lengthened to 2.2 ns. Since the
   front end starts at its operating point (see below), ``dout`` holds the forced
   decisions from the third ``clk2g`` rise (0.98 ns) at every corner and wire load, and
   the run lasts 1.6 ns again, with its last two cycles compared.

Trim references unsettled at the first symbols
   With the repaired slicer the trim reference runs at 2.5 µA and charges its bias lines
   with a time constant of about 1 ns, so after the start from zero it reached 91 % of its
   level only 2 ns in. The upper thresholds sat low for the first symbols, and +1 symbols
   of 43 to 58 mV after a run of -3 were read as +3 (1 error at ss_hot, 3 at ss_cold, all
   among the first 21 symbols). The lane now starts every trim's bias lines and source
   gates at their operating point, taken from a small operating-point deck of each trim
   word, and a replay of bank 0 at ss_cold decides those symbols right.

Front end unsettled at the first symbols
   With the trims started at their operating point, the sign-off run read four outer
   symbols among the first six one level inward at ss_hot and ss_cold (-3 as -1, +3 as
   +1). The CTLE output's common mode was still falling, from 567 mV at the first symbol
   to 494 mV at the twelfth against 457 mV settled, and the first -3 symbols reached only
   -80 to -89 mV against -100 to -120 mV later: the CTLE's capacitor plates hold through
   50 kΩ (0.8 to 3.2 ns), and the channel and center tap charged from zero. The start
   conditions now also set the CTLE's inner nodes and outputs, the pads, the center tap
   and every channel node to their operating point, from a small operating-point deck of
   the pad termination and CTLE at the lane's code. A 2.8 ns replay at ss_hot then held
   the common mode within 5 mV of settled from the first symbol and decided the first 20
   symbols right.

Convergence at the first window of bank 1
   At ff_cold the lane stopped with a time step too small at 144 ps, the first rise of
   phase 2 after the start from zero, with a 2 ps step limit. Delaying the clocks by a
   period only moved the failure to the same edge, and ramping the supplies, Gear
   integration, gmin, rshunt, more iterations, initial conditions on the channel and the
   demux of the previous revision did not help. A 1.5 ps step limit ran through it. Once
   the CTLE's inner nodes and outputs, the center tap and the channel also started at
   their operating point (see the entry on the unsettled front end), the 2 ps step ran
   through at every corner, and the lane deck took 480 to 523 s of CPU in the CI sign-off
   run of commit 0f3310c, against 724 to 812 s at 1.5 ps in the run before it.

Channel impulse response
------------------------

Impulse response cut before it settled
   The skin-effect branches leave a slow tail, and 1.7 % of the channel's DC transfer
   arrives after 4 ns, so a 4 ns record under-stated the DC level and the low-frequency
   ISI. The record is 16 ns, and a record whose last quarter still holds more than 0.5 %
   of the DC transfer is refused.

Aliased precursor at a coarse step
   At a step of UI/16 the bare channel's response above 128 GHz folded back into a
   precursor of 1.3e-3 of the peak. The step stays at UI/64, and the precursor check
   refuses a coarser grid.

Model
-----

Arbitrary V_sat from a linear transfer
   Fitting the tanh compression to a nearly linear DC transfer returned about 9 V, set
   only by where the optimiser stopped. The fit now refuses a transfer with less than
   0.5 % compression at the edge of its span.

Model pulse compared with an outer-level transistor pulse
   The transistor pulse of a level +3 symbol carries the CTLE's compression, so the
   linear model read 3 to 7 % high at its peak. Compared with a level +1 pulse, or with
   V_sat applied to the model at level +3, the two agree within 2 % at tt.

Return value of AMI_Init dropped by pyibis-ami
   ``AMIModel.initialize`` ignores what ``AMI_Init`` returns, so a refused parameter tree
   looked like a success. ``swetra.ami.init`` checks that ``AMI_Init`` left a memory
   handle and raises with the model's message.

Clock buffers joined by pyibis-ami
   ``AMIModel.getWave`` joins whole clock buffers across calls, -1 terminators and
   stale entries included. ``swetra.ami.getwave`` calls ``AMI_GetWave`` itself, block by
   block, and checks the number of clock times against the number of decisions.

Bad figure at an unused code
   ``AMI_Init`` first built only the selected code's CTLE, so a negative pole at another
   code passed unnoticed. It now builds the front end of every code and of the cal path.

Subnormal taps in the lane model
   The logic bench took 141 s at tt, 30 times the expected time, because the settled
   tail of each pulse response decays into subnormal numbers (387 of 810 taps at code
   6), which multiply about a hundred times slower. Taps below 1e-12 of the largest are
   now zeroed and the trailing ones dropped, and the bench takes 9 s.

Model levels above the lane's at the sampling instant
   With the named seed's mismatch on the lane's slicers, the lane at ff_cold with wire 2
   read two outer symbols one level inward (symbols 10 and 65 of 136). The thresholds
   were placed as trained, within 0.5 mV, but the model's levels at the sampling instants
   were 10 to 13 % above the lane's, so the outer thresholds sat 8 to 10 mV above the
   centre of the lane's outer eyes and 8.5 mV from the lowest +3 sample. A constant input
   showed why: as each bank's window opens, its input pairs draw charge from the CTLE
   outputs through the 500 Ω loads, and the slicer input dips by about 9 % for some
   10 ps, just at the aperture. The front-end AC fit, taken with the slicers in
   precharge, cannot see it. The model now scales its data samples by ``sample_gain``,
   the input at the aperture over its value before the window, measured under twelve
   clocked slicers at each corner (0.91 to 0.96), and the outer thresholds trained
   on it sit within 3 mV of the lane's eye centre at ff_cold.

Residual far off zero against the model's
   On a draw with one slicer at 3.3 sigma (-36 mV raw) at ss_hot, calibration on the
   model left that slicer 3.03 mV off on the transistors, where the model predicted
   1.04 mV. The model took every trim word between the 28 measured ones by linear
   interpolation and added the raw offset to it. Against every word of both signs
   (``benches/trim_survey.py``, schematic, bisected to 0.15 mV), the interpolation is
   within 0.22 mV up to magnitude 31 at every corner, but 1.84 mV off at tt and 4.30 mV
   at ss_hot above magnitude 64, where the threshold expands. That hardly touched the
   slicer of the draw. Its own offset did: a Vt shift on Ninp moves the input pair's
   operating point, and the trim's reach scales with it, by 1.069 for an offset of -36 mV and 0.944
   for +36 mV at ss_hot (1.051 and 0.963 at tt), alike for trims of either sign. The word
   that cancels 36 mV was therefore 2.1 to 2.6 mV off the model at ss_hot.

   Each sign of the model now adds its bit currents through a cubic current map, fitted
   so that every run of ones from bit 0 (3, 7, 15, 31, 63, 127) matches the sum of its
   bits, and keeps every measured word. With bit 6 set the lower bits' weights still move
   by up to 1 mV at ss_hot, so the words 79, 80, 95 and 96 of each sign are measured too.
   Up to magnitude 100 the model is then within 0.42 mV of every word at ss_hot, 0.19 at
   tt, 0.12 at ss_cold and 0.21 at ff_cold (1.0 mV at ss_hot up to 127). The trim gain is
   quadratic in the offset through two slicers skewed by 55 mV of delvtrand, each measured
   at +0 and at the magnitude-64 word that cancels it, and for skews of 18, 36 and 54 mV
   either way it leaves at most 0.33 mV at that word at every corner. In the ``offset``
   bench, run outside CI at every corner and wire load, the model and the transistors
   agree within 0.12 to 0.35 mV at the calibrated words, also with the largest draw of
   each sign forced to 36 mV of delvtrand. That spread is the bench's own 0.25 mV
   bisection, which rounds each threshold by up to 0.125 mV.

Logic
-----

Kick biased the centre calibration
   With its partners parked at one end code, each bank's centre slicer is kicked by the
   previous bank by about a third of the kick (-4 mV in one half of calibration and +4 mV
   in the other), so the centre code came out two steps off at zero offset. The centre
   slicers now search in both halves and take the midpoint, which cancels the bias.

Binary search misled by the neighbour's kick
   While the previous bank's search is still far from its own crossing, its kick can
   flip a vote, and a binary search never recovers from a wrong step. Eight one-step
   tracking votes follow the binary search, taken when every bank is near its crossing.

Error count after done held the adaptation errors
   The count ran from lock, so it held the deliberate errors of the slicers parked on the
   outer medians. The checker's counts are cleared when training reaches done.

Wake timed on the earlier done
   The done of the earlier training stays high until the wake command has crossed to
   clk_word, so wake first measured 8 word clocks. The bench waits for done to drop before
   it times the rise.

Adaptation turns in step with the PRBS
   With one adaptation path, each outer slicer first took its turn on every eighth word.
   Eight words are 256 symbols, 2 modulo the PRBS7 period of 127, so in its 64 averaged
   steps a slicer met its bank's symbols at only about 78 of the 127 phases, and unevenly.
   Its code then came out up to 1.8 steps from the mean code of the earlier parallel loops
   (model at the logic bench's tt defaults, twelve noise seeds, run outside CI). The
   sequencer now rests for one word after each round of eight turns. A turn then moves 288
   symbols, 34 modulo 127, so the 64 averaged turns meet all 127 phases three to five
   times each, and every mean code lies within one step of the parallel loops' mean.

Unknown outputs after reset
   The reset test first asserted rst_n from time 0, so no falling edge reached the
   clk_word flops, whose divided clock is held still in reset, and 9 outputs read x. The
   test now asserts reset from high with both clocks running.

Eye-search check against a scan in all four quadrants
   With the model defaults of the CI sign-off run of commit dbff2c2 (forwarded clock at
   the seeded skew, the interpolator of revision 4), case ``eye_centre_0`` of the logic
   bench failed: the logic found a passing run of 5 weights at CTLE code 7 where the
   bench's own scan found 2. The scan counts a weight as passing only when it is
   error-free in all four quadrants, 48 words each. At code 7, whose eye at tt is the
   narrowest, weights 15, 0 and 2 each showed one error event (three msb mismatches) in
   one or two quadrants and none in the others, so the scan's strict run was 2 and the
   run of weights clean in at least one quadrant 6. The logic tests each weight in one
   quadrant only, so its 5 was a fair reading, and the check, within 2 of the strict run,
   compared it with a stricter test than the logic makes. The check now takes the logic's
   run as right when it lies between the scan's strict run and that loose run, within one
   weight; where the quadrants agree that is within one, not two as before. At the new
   defaults every logic run of every case lies between the two runs; at the defaults of
   the CI sign-off run of commit b84d238 three lie one weight outside them (6 against 7,
   8 against 7 and 11 against 10). Both pass 17 of 17 cases (logic bench at tt, outside
   CI).

Flops of the logic
   The routed logic's CPU grows with its nets and pins, and ``rx_logic`` held 1,709 flops.
   The entries below take out the bits that ``rx_prbs`` and ``rx_train`` stored twice or
   wider than they need. Yosys counts 1,520 flops in ``rx_logic`` after them (``synth``
   and ``stat`` of each module, against commit 8f53702), with ``rx_prbs`` at 219 instead
   of 340 and ``rx_train`` at 407 instead of 475. ``rx_deser`` (131) and ``rx_phase`` (9)
   are unchanged, because the deserialiser's second copy of the word is what carries it
   into ``clk_word`` without a synchroniser, and the setting and settle count of the
   interpolator are as narrow as they can be. Each change leaves the pins as they were.
   The 17 cases of the logic bench print the same log, ``--mode train`` gives the same
   trace on every word clock (11,929 word clocks of cold training and 278 of wake at the
   .ami defaults), and the old and new modules, run side by side in a copy of the logic
   bench kept outside the project, agree on every output at every word clock of every
   case. The flow has not been run on the reduced logic.

Checker history held twice
   The checker kept the last 64 symbols of the msb stream as history and registered its
   64-bit reference for the training, although a locked reference runs free from its last
   seven symbols and only words checked while locked read it. The checker now keeps those
   seven symbols as its state and derives the held word's reference from them, running
   the recursion back over the held word and on over the 64 symbols after it. This took
   ``rx_prbs`` from 340 to 220 flops. Run side by side with the old checker in Icarus on
   20,000 words of PRBS7 with bit errors, slips, zero and random words, resyncs and
   clears, it matched every output on every word, and the reference on every checked word.

Checker read straight from the deserialiser's word
   The deserialiser holds its word for a whole word clock around the edge, so the checker
   can read it without ``sample`` and hand the training that word's own register, which
   takes out 64 more flops (156 instead of 220). Every logic case still passed, but the
   training then sees each word one word clock sooner after ``dout``, and verify no longer
   starts on the one word sampled before the last adaptation write. Cold training took
   11,928 word clocks instead of 11,929 and wake 277 instead of 278 (logic bench,
   ``--mode train``, model at the .ami defaults), the trims of two slicers moved by one
   step, and one passing run of case ``eye_centre_0`` by one weight. The word pin would
   also move one word clock sooner, so ``sample`` and ``word`` stay and the checker keeps
   its latency.

Done and time-out flags held twice
   ``done`` was a flop set with the done step and cleared by every command that leaves
   it, and the time-out flag was set and cleared with ``timeout_step``, which a time-out
   always sets to a running step. Both flags are now decoded from those registers. The
   eye-search time-out keeps its own flop, because a time-out on the word on which the
   search hands over to lock lets training run on, and a later time-out then overwrites
   ``timeout_step`` while the eye-search flag stays set.

Weighed slicer held twice
   Adaptation registered the bank and level that it had weighed, to step that slicer a
   word later. A weighed word always moves the turn on by exactly one slicer, so the
   weighed slicer is the turn before the current one, and its three flops went.

Step and word counts of 16 bits
   The longest time-out of ``rx_train``, 18,000 word clocks, needs 15 bits, and the
   longest word count that a step reads, the 1,024 words of an adaptation dwell, needs
   10. The word count can wrap only on the word that closes a dwell and in a verify with a
   range flag set, where done never comes, and no step reads it there. This saved seven
   flops.

Vote tallies beside the sums
   Calibration kept eight 7-bit vote tallies in flops of their own, while the held words,
   15 bits for the sums of adaptation, carried only an 8-bit code in calibration. The
   tallies now count in the seven high bits of the held words, which took ``rx_train``
   from 463 to 407 flops. A plain Yosys and ABC mapping of the module onto the kit's slow
   cells, outside the flow, gives 3,439 cells instead of 3,469. The first form wrote
   fields of one array by a variable index, which Icarus 13 does not compile, so the high
   and low parts are two arrays.

Clean-word count of three bits
   The checker counted clean words before lock in three bits, but the count stops at
   three, the word before lock, so it now has two.

Model's reserve spent by margin commands
   Every margin command walks the setting one whole period forward, 16 steps out and 48 on
   to the trained setting, because the setting only steps forward. The model keeps symbols
   in hand for 16 periods of walk from its start, and cold training and case
   ``phase_write`` had spent part of them, so case ``margin_scan`` stopped at its
   thirteenth command (depth -4) with the model's error that the setting had wrapped more
   than 16 periods, and the cases after it on the same bench failed with it. The slice has
   no such limit. The bench now starts the model afresh after each margin command, with
   the link out of service and a noise seed one higher each time, and lets 64 words pass
   before the next command. The model is unchanged.

Reset in the middle of a scan
   Case ``margin_reset`` asserts ``rst_n`` during the third step of a scan. ``rx_phase``
   resets the setting to 0 at once, from 14 in that run, and the model, which follows the
   setting one step at a time from its start, refused the jump. The bench starts the model
   afresh when the case asserts reset.

Model scopes erased from another context
   The bench reads the flag that marks each word the margin command judges from the
   Verilator model, which makes that flag public. A model with public signals erases its
   scopes from the thread's current context when it is destroyed, and the bench keeps one
   context a model. With a second bench alive while the skewed and range cases created and
   destroyed their own, the logic bench hung on a lock of a context that was already gone
   when the second bench was destroyed. A bench now makes its own context current before
   its model is destroyed, and the second bench of the margin cases is created after the
   other benches are gone.

Flops of the margin command and the clock monitors
   The margin command and the phase monitors take ``rx_logic`` from 1,059 to 1,154 flops
   (Yosys ``synth`` and ``stat`` of each module, commit 6690063 against 76697b1): 56 in
   ``rx_margin`` and 39 more in ``rx_regs`` (287 to 326), with generic cells from 6,882 to
   7,664. ``rx_margin`` holds the depth and word count (16), the step and word counts
   (17), the mask (16) and seven flags. ``rx_regs`` holds the depth and word count on
   ``clk_ref`` as well (16), because the mailbox sends them with each command, and two
   more mailbox slots. The four toggle catches with their synchronisers (12) and a heard
   and a lost flag for each phase and for ``clk2g`` (10) share one window counter, which
   replaces the quiet counter of ``clk2g``, where a quiet counter for each phase would
   have taken 40 flops. The margin commands ride on spare indices of the trim command, so
   the command field keeps its width. At the 3.3 CPU s a flop that revision 4 of the plan
   estimates, the flow would take about 310 s more than its 2,606 s in the CI sign-off run
   of commit 3c426d1, already over its 2,400 s. The flow has not been run on this logic.

Layout of the logic
-------------------

Word clock named on a cloned gate
   The divider's output fed the clk_word tree and the divider's own next state through one
   inverter, and the generated clock was created on that inverter. Timing repair cloned
   the inverter to split its load, the clock followed one clone, and 1284 registers were
   left without a clock. clk_word now comes from a divider flop of its own, so its net
   carries no data.

Tree builder on the divided clock
   With the clock created on the inverter after the new divider flop, the tree builder
   stopped with signal 11 while it characterised buffers. Created on the flop's QN with
   ``-invert``, it ran but cloned the inverter beside every leaf. The flop now holds the
   clock inverted, so its QN drives the tree with no gate between, and the clock is
   created on that QN. The flow's port buffer on the clk_word output then made the tree
   builder skip the clock as already buffered, so the flow buffers the inputs only.

Training and checker paths over the word clock
   At the slow corner the first placement met 3.3 ns against the 2 ns word clock. The
   calibration vote added the last word to the tally and fed two midpoints in the same
   cycle, the adaptation ran the word's balance through the step, the sum, the average and
   the midpoint, and the checker's 32-bit error counters rippled through the kit's half
   adders. The word counts are now registered before the steps use them, the vote is taken
   a word after the last tallied word, each dwell closes in a cycle of its own, the
   checker counts from its registered word errors with a tree of adders, and the adders
   are left to ABC instead of the kit's adder cells. Synthesis then met every word-clock
   path with 349 ps to spare at the slow corner before placement. The shared arithmetic
   path of ``rx_train`` later took the vote a whole word after the tally in any case, so
   its tallies now count the word directly.

Hold against the word clock's latency
   The word clock reaches its registers some 300 ps after ``clk2g`` reaches the
   deserialiser, through the divider flop and a tree of 96 buffers over 1,365 registers.
   Timed with no exception, the 64 word bits from ``clk2g`` to ``clk_word`` needed that much
   hold delay inside a 500 ps setup window, repair gave up with 917 hold buffers in, and
   the routed block missed hold by 202 ps at the fast corner. The constraints now state
   the deserialiser's real timing (loaded two ``clk2g`` cycles before the edge and held for
   four) as a multicycle path, and repair inserts 137 hold buffers.

CPU of the flow
   The flow of rx_logic took about 65 CPU minutes, far over the 10 minutes that the plan
   gave it. These runs were made outside CI.

   1. Four threads, 50 % utilisation and 0.60 placement density, on the first netlist:
      54 CPU minutes, of which the detailed router took 2,525 s and global routing with
      its pin access 455 s.
   2. One thread: the router's first pass alone took 993 s against 773 s on four threads,
      and pin access 326 s, once before global routing and again in the detailed router.
   3. 35 % utilisation and 0.45 density: the router's first pass took 1,034 to 1,094 s
      and left 3,156 violations against 3,602, so the spread saved nothing.
   4. Global-routing capacity cut by 50 % and by 70 % on every layer instead of the
      platform's 25 %, through a routing script of the flow's own: the router's first
      pass took 1,212 and 1,108 s and left 3,096 and 2,554 violations against 3,310 with
      the platform's script, so it was not kept.
   5. One arithmetic path shared by the twelve slicers in ``rx_train``, which decides
      calibration one slicer a word and steps the eight outer slicers in turn during
      adaptation. Yosys counts 2,978 cells in ``rx_train`` instead of 9,292 and 5,923 in
      ``rx_logic`` instead of 12,173 (``make logic-lint``). The flow's synthesis gives
      7,943 cells instead of 13,342, with 1,489 flops instead of 1,898, and routing sees
      10,071 instances with the tie and tap cells instead of 15,872. On an 8-core Intel
      Xeon at 2.0 GHz, where the unchanged netlist took 7,196 s (3,709 s in the CI
      sign-off run of commit 1b168d2), the flow bench took 4,387 s for the first form of
      the shared path and 4,595 s for the final one, which lacks only 32 count registers,
      so 36 to 39 % less. The router's first pass fell from 1,972 s with 3,310 violations
      to 1,168 and 1,525 s with 1,821 and 1,952, and the whole detailed routing from
      5,219 s to 2,927 and 3,082 s. The slacks and the violations stayed met
      (88.7 and 101.5 ps setup, 36.4 and 17.9 ps hold at the slow and fast corners).
   6. The tallies, sums and weights of ``rx_train`` without a reset: Yosys put these 189
      flops on the other edge of the divided clock as ``DFFLQx4`` cells, and the tree
      builder added 183 clock inverters, which outweighed the 221 tie cells saved. The
      flow took 4,422 s, so the reset was kept.
   7. ``SKIP_REPAIR_TIE_FANOUT``, one tie cell for the set pins of all 1,300 set-reset
      flops instead of one each, on the netlist of 6: the router's first pass took
      1,012 s instead of 1,174 s but its second 1,423 s instead of 1,262 s, and the flow
      4,532 s, so it was not kept.
   8. ``ABC_AREA``, area-oriented mapping, on the final netlist of 5: 8,099 cells after
      synthesis, 2,316 violations after a first pass of 1,318 s, and 4,675 s for the
      flow, so it was not kept.

   The cost is pin access, twice, and the router's first two passes, which scale with the
   instances, and two runs of nearly one netlist differ by 5 %. With the shared path the
   flow still takes 73 to 77 CPU minutes on the machine above, which is 38 to 40 at the
   speed of the CI sign-off run, about twice the 20 minutes aimed at. Of the 10,071
   instances, ``rx_train`` with its tie cells is about 3,800. The set-reset flops
   (``DFFASRHQNx1``, the kit's only flop with an asynchronous reset) each take a tie cell
   on the set pin, and ``rx_regs`` and ``rx_prbs`` hold 974 of them. The flow keeps four
   threads, which cost the same CPU in a quarter of the wall time.

Flow of the smaller logic against its 2,400 s
   Revision 4 gives the flow bench 2,400 CPU seconds. It took 3,638 s in the CI sign-off
   run of commit 8f53702 and 4,624 s in that of commit dbff2c2, on the same netlist of
   1,709 flops, with the router's detailed passes 2,684 s of the first. These runs of the
   flow bench alone (``signoff sim signoff/swetra.toml flow``) were made outside CI on the
   same kind of 8-core AMD EPYC. The table gives CPU seconds of the steps from the flow's
   logs, with the violations after each pass of the detailed router.

   1. ``rx_regs`` answering each read with one byte, 1,248 flops, four threads on a
      machine that the logic bench alone shared.
   2. As 1, with the leaner checker and sequencer, 1,059 flops, four threads on a quiet
      machine.
   3. The netlist of 2, run three times side by side on two threads each at a load of
      about 6: as it stands, with cells padded by two sites in global placement and one
      in detailed placement, and with four and two sites.

   ============================== ========== ========== ========== ========== ========== ==========
   Figure                         CI 8f53702 Run 1      Run 2      Run 3      Run 3,     Run 3,
                                                                              pads 2, 1  pads 4, 2
   ============================== ========== ========== ========== ========== ========== ==========
   Flops                          1,709      1,248      1,059      1,059      1,059      1,059
   Other cells (no fill or tap)   8,279      7,170      7,035      7,035      7,069      7,040
   Global placement               66 s       59 s       55 s       61 s       62 s       63 s
   Clock tree                     114 s      118 s      97 s       136 s      150 s      127 s
   Global route                   449 s      395 s      365 s      463 s      225 s      231 s
   Detailed route                 2,684 s    1,837 s    1,820 s    2,237 s    2,048 s    2,345 s
   Violations after each pass     2132, 198, 1879, 201, 1835, 188, 1835, 188, 1640, 162, 1811, 164,
                                  80, 1      84, 0      104, 5, 0  104, 5, 0  50, 0      74, 2, 2, 0
   Final report                   110 s      83 s       81 s       114 s      101 s      100 s
   Flow bench                     3,638 s    2,675 s    2,610 s    3,237 s    2,809 s    3,090 s
   Setup slack, slow and fast     60.4,      52.5,      70.5,      70.5,      77.6,      58.7,
                                  107.2 ps   107.2 ps   106.7 ps   106.7 ps   107.1 ps   105.3 ps
   Hold slack, slow and fast      35.6,      33.2,      36.1,      36.1,      34.7,      26.4,
                                  18.5 ps    17.1 ps    15.6 ps    15.6 ps    17.0 ps    16.3 ps
   ============================== ========== ========== ========== ========== ========== ==========

   The smaller logic took 28 % off the flow, nearly all of it in the first byte-wise
   read, and the router's first two passes still take about 1,400 s on four threads
   whatever the flops. The padding of two and one sites spreads the pins, so the first
   pass leaves 1,640 violations instead of 1,835, global routing takes half as long and
   the flow 13 % less beside the same netlist at the same load. It was kept. Four and two
   sites left the first pass nearly as crowded. The same netlist took 2,610 s on four
   threads on a quiet machine and 3,237 s on two threads at a load of 6, so a
   comparison holds only side by side.

   In the CI sign-off run of commit 3c426d1, confined to two cores, the padded flow took
   2,606 s on one thread (detailed route 2,046 s after passes with 1,640, 162, 50 and 0
   violations, global route 138 s), 8.6 % over its 2,400 s. The budget stays printed as
   unmet in the CI log after the three attempts above.

   Margining, the phase monitors and the ranking of tied codes took the logic to 1,220
   flops, and in the CI sign-off run of commit 75eb98e, confined to two cores, the flow
   took 3,253 s on one thread, 36 % over its 2,400 s, with 57.4 ps of setup slack at the
   slow corner. The five planted faults' bench runs took 479 s against 300 s, of which
   the trim fault took 168 s and the interpolator fault 150 s, whose bench now carries
   the jitter and supply decks. Both
   stay printed as unmet, and the sign-off's runs used 149 of their 150 CPU minutes.

Setup slack of the margin probe at the trim pins
   The first flow run with the margin command (``signoff sim signoff/swetra.toml flow``
   outside CI, 1,154 flops) met hold and the fast corner but gave -375 ps of setup slack
   at the slow corner, from a centre code's flop through the eye search's probe adder in
   ``rx_train`` and then the margin probe's adder and clamp in ``rx_margin`` to a ``trim``
   pin, whose output delay leaves 1,000 ps of the 2,000 ps word clock. Starting the margin
   probe from the retained codes took one adder off the path and left -13.5 ps, still
   fourteen cells deep. ``rx_margin`` now registers the four probed centre codes (32 flops),
   which it may because the depth is loaded at the command and the first judged word comes
   four words after the first reseed. The path to the pins is then a flop and a
   multiplexer. The two runs took 4,428 and 3,721 CPU seconds on four threads beside
   other benches on the machine.

Crossed corners
---------------

The blocks bench was run once at each crossing of process, supply, temperature and
passive spread that the locked corners leave out (``make crossed``, results in
``doc/crossed_corners.rst``).

Trim carry at 100 °C
   With slow devices and -15 % passives at 100 °C the 63 to 64 carry of the trim stepped
   4.30 mV, and with fast devices at 0.665 V and 100 °C 4.24 mV, against the
   specification's 4 mV. The heavier bits give more than their weight only when hot, and
   the static gate voltages are equal within 0.1 mV, so the error arises inside the
   evaluation window. The mechanism was not isolated. A 205 kΩ reference gave 3.95 and
   3.96 mV and 230 kΩ 3.77 and 3.83 mV, so part of the carry error does not scale with
   the step. The reference is now 220 kΩ (3.87 and 3.82 mV at the two crossings), which
   leaves a span of 235 mV or more at the locked corners.

Trim steps above the 63 to 64 carry
   The trim bench measured only the major carries, and the 63 to 64 carry was taken as
   the heaviest step. Once the trim model measured the carries into 80 and 96 as well,
   the 95 to 96 step came out at 4.61 mV with slow devices, 100 °C and -15 % passives and
   5.09 mV with fast devices at 0.665 V and 100 °C (trim deck alone, schematic, the trim
   DAC of commit e2c6fe8), against the specification's 4 mV, where the 63 to 64 carry is
   3.88 and 3.82 mV. The threshold expands above magnitude 64, so the carries there grow
   with it. At the locked corners the largest measured step rose from 3.16 to 3.75 mV at
   ss_hot, and over every word it was 3.90 mV at ss_hot (111 to 112) and at most 2.68 mV
   elsewhere (``benches/trim_survey.py``), so the figure over the measured words can still
   fall short of the true step. The trim DAC of revision 3 was mended for it (see Carries
   with bit 6 on), and the two crossed rows are met on the measured words.

Peaking with -15 % passives
   With slow devices at 100 °C and passives at 0.85, the degeneration RC falls to 0.72 of
   nominal and the code-7 zero moves from 2.0 to 3.6 GHz, so the peaking at 8 GHz was
   5.36 dB against 5.5 dB. The unit capacitor of the CTLE's bank went from 14 fF to 16 fF,
   which gives 5.85 dB there and raises the peaking at the locked corners by 0.3 to
   0.7 dB. The model now picks code 4 at ss_hot instead of 5.

Cal residual with -15 % passives
   With slow devices and passives at 0.85 the cal residual is 2.03 mV at 0 °C and
   2.25 mV at 100 °C against the 2 mV budget, because the smaller degeneration and bias
   resistors drive more differential current into the cal short, whose resistance is
   highest at ss. A 320-fin PMOS short gives 1.83 mV there but slows the CTLE output by
   0.4 ps at every corner (5.87 ps at ss_hot with wire 2, budget 6 ps), so it was not
   adopted. The two cases stand on ``signoff/pending``, and the model and the offset bench
   carry the cal leakage of each corner.

Compression fit at a fast, hot crossing
   With fast devices at 100 °C, 0.665 V and +15 % passives, the blocks bench stopped at
   the model, because the tanh fit of the CTLE's DC transfer at code 7 was 2.92 mV off,
   over its limit of 2 % of the output. There the transfer bends early and softly, its
   slope falling from 0.55 at zero to 0.36 at 0.25 V, which a tanh with one parameter
   cannot follow. The model's compression is now the soft limiter
   v/(1 + |v/V_sat|^(2p))^(1/(2p)), with the knee p fitted beside V_sat at the slope at
   zero, in ``swetra/fit.py`` and in the C++ model alike. In blocks runs outside CI with
   the new form it fits that crossing within 0.70 mV (knee 0.73), the other seven
   crossings and tt and ss_hot within 0.52 mV, and the bench runs through. The same fit
   to the DC deck alone at ss_cold and ff_cold is 0.12 and 0.05 mV off. A tanh with a
   free gain also fitted within 2 %, but only within 1.54 mV at that crossing and 3 % off
   the small-signal gain that the AC fit gives the model. The knee runs from 0.73 to 1.79
   over the crossings, so it is fitted at every corner, never fixed. At that crossing the
   model's margin at 1e-12 is -5.3 mV, which joins the other misses of the margin at
   100 °C. The crossing was first met by accident, when rows written at one crossing
   combined with the settings of another, and every crossing of ``make crossed`` now names
   all four settings.

Crossing rows on the short benches
   The project's three crossing rows read the trim and frontend benches since the blocks
   bench runs at the four locked corners only. In ``signoff sim`` of the two benches the
   largest trim step is 3.38 mV with slow devices at 100 °C and -15 % passives and
   3.53 mV with fast devices at 100 °C and 0.665 V, and the code-7 peaking 5.66 dB at the
   first of them (the model's fit 5.68 dB), the figures that the blocks bench gave there.
   ``make crossed`` still runs the blocks bench alone, whose table takes the verdicts of
   the return-loss, peaking, cal-residual, trim-span and trim-step rows from rows of the
   blocks bench, and so stops with no such row in the configuration. Its tests fail the
   same way on the locked limits of revision 4 before any bench change. The crossing
   table needs those figures taken without a verdict, or the two short benches run at
   each crossing.

Offsets and margin
------------------

Redirect in a control-language comparison
   ``let low_moved = lo > low`` in the offset threshold deck wrote ``lo`` to a file named
   ``low`` and left ``low_moved`` undefined, because ngspice reads ``>`` and ``<`` in a
   ``let`` as redirections. The deck compares with ``gt`` and ``lt``.

Trim brackets missing the end words
   The offset bench predicts each trim threshold from the last one and the mean step. At
   ss_hot the full-scale words sat 26 mV beyond the prediction, and with the doubled wire
   load the 63 to 64 carry stepped 3.6 mV against 2.0 mV predicted, so those brackets
   kept an edge and each search widened to ±350 mV (12 runs). A missed bracket now widens
   four times around its centre first.

Lockstep bisection dearer than one slicer at a time
   Thirteen slicers bisected together in one deck took 35 s of CPU for ten steps, against
   16 s for the same steps one slicer per deck, so the offset bench bisects one slicer at
   a time.

KLU in the noise runs
   ngspice 45 stops at a ``.noise`` line under KLU. The two noise decks set
   ``.option sparse``, and the bench refuses a log that does not name Sparse 1.3.

Slicer operating point with both clocks high
   With both clocks high at DC the inverter chain opens the cut switches, which leaves the
   input pair off the outputs, and clocks tied straight to the supply gave a singular
   matrix. The noise deck holds the cut node at the supply and drives the clocks from
   their own source.

Margin at 1e-12 below its goal
   With the slicers of commit e2c6fe8 the estimate was -1.4 mV at ss_hot and 0.0 mV at tt
   at the best phase. The slicer's own noise through its window was 2.2 to 2.9 mV rms
   against its 1.5 mV budget, and with the CTLE's 1.2 mV it took 35 to 45 mV (twice 7.03
   sigma) from each eye. Revision 3 asks for 10 mV at the lane's phase at every corner
   (``margin_1e12_at_phase``). Worked through at ss_hot on the statistical eye, the noise
   was not the only term: without any noise the margin was 10.7 mV, and the compression
   took 3.4 mV of it, the residual offset 3.5 mV, the stated jitter 2.1 mV and the
   sampling dip 2.0 mV. The designs below were run outside CI with the bench's own front-end,
   slicer, noise and model functions at ss_hot.

   1. A 30-fin input pair alone (3.1 times the gm, 30-fin cascodes) cut the slicer's noise
      to 1.5 mV, but on the 500 Ω CTLE the output pole went from 5.3 to 10.5 ps, the charge
      that each bank draws as its window opens left a sampling gain of 0.72 instead of
      0.91, and the kick rose to 4.1 mV. The margin was -0.8 mV.
   2. Slicers with less noise for the same load. Without the cascodes (the pair on the
      outputs and only its tail cut) the noise fell to 0.7 mV with 20 fins, but the kick
      rose to 10 to 15 mV and a 5 mV decision flipped when the opposite symbol followed
      10 ps into the window. With the latch's tail switched on only at the cut, the noise
      fell to 1.2 to 1.5 mV, but the same case flipped, because nothing regenerates before
      the cut.
   3. A 20-fin pair on a CTLE with 350 Ω loads and a 66 µA reference gave 6.8 mV, and
      9.0 mV with the degeneration lowered for 0.8 dB more gain. The lower degeneration
      left 4.9 dB of peaking at the slow crossing with -15 % passives, and a larger
      capacitor unit restored it.

   The design now has the 20-fin pair behind 30-fin cascodes, so less of the cascodes'
   own noise reaches the output through the drain node's capacitance, and a 3-fin
   cross-coupled NMOS, whose noise adds while the pair integrates. The CTLE has 330 Ω
   loads, 700 Ω of degeneration, a 79 µA reference, a 48 fF capacitor unit and a 700-fin
   cal short, so it drives the larger load with a 6.4 to 7.1 ps output pole and a
   sampling gain of 0.90 to 0.95. The slicer's noise rises with its input common mode
   (1.75 mV at 0.45 V and 2.68 mV at 0.555 V for a 20-fin pair at ss_hot), because the
   cascode's source sits a gate-source voltage below the supply and the pair's drain runs
   out of room. The CTLE's output common mode is therefore held near 0.51 V at ss_hot, where
   its compression costs 2.4 mV. The CTLE code is chosen on the statistical eye: the
   peak-distortion eye preferred code 6 at ff_cold, where the stated 3 ps of deterministic
   jitter closes the sharper eye, and the statistical eye gives 8.7 mV there against
   10.6 mV at code 4. In blocks runs outside CI the margin is then 10.4 mV at ss_hot,
   12.7 mV at tt, 13.9 mV at ss_cold and 12.1 mV at ff_cold, with the slicer's noise at
   1.2 to 1.7 mV rms, and the row is met at every locked corner.

Sampling phase in the dip of the statistical eye
   At 1e-12 the statistical eye of the model has two humps, and the phase that the
   benches took from the centre of the peak-distortion eye fell in the dip between them,
   12 to 16 ps after the best phase. There the margin was -3.7 mV at tt and -4.6 mV at
   ss_hot (CI sign-off run of commit ecaa98d), against +0.04 and -1.4 mV at the best
   phase. Both benches now run the statistical eye at the CTLE code that they choose,
   with the noise, jitter, residual offset and kick of the margin estimate, and place ck1
   so that bank 0 samples on its best phase before the logic is trained.
   ``margin_1e12_mv`` is taken at the placed instant and ``margin_1e12_best_mv`` at the
   best phase. The two are equal until the logic trains the phase.

   In single runs of ``signoff sim -j 1`` outside CI (margins from the model, everything
   else from the schematic), the placed instant moved from 119.5 to 107.1 ps at ss_hot
   and from 115.7 to 100.0 ps at tt. The margin there is -1.43 mV at ss_hot and -0.01 mV
   at tt (-0.82 and +0.41 mV with doubled wire loads), still below zero because of the
   slicer noise (see above). The transistor lane sampled 0.1 ps before the best phase,
   where the model gives -1.49 mV at ss_hot and -0.05 mV at tt, with no bit errors. Its
   instant lies 13.0 ps (ss_hot) and 16.3 ps (tt) before the centre of its own waveform
   eye.

   At those instants the lane's slicer input opens only 53.6 mV at ss_hot and 52.5 mV at
   tt, against 65.6 and 58.0 mV for the waveform eye at its best phase, because each
   bank's input pairs draw charge from the CTLE outputs just as it samples. The common
   mode at the slicer inputs swings 65 mV (ss_hot) and 80 mV (tt) peak to peak over the
   compared symbols, and 63 and 77 mV under the twelve clocked slicers of the sampling
   run. The dip now falls inside the waveform eye, so the model's worst eye over the
   lane's symbols reads 6.6 % under the lane's at ss_hot and 10.5 % over it at tt,
   against 1.7 to 3.5 % before, still within the 20 % row.

Margin at the trained code and phase
   The eye search keeps the CTLE code with the longest run of error-free settings on the
   msb checker and walks to the centre of that run. In the CI sign-off runs of commits
   37ee57d and fe99d72 (model, forwarded clock at the seeded skew), it chose code 2 at ss_hot, where
   the statistical eye at 1e-12 prefers code 3, and its centre fell 8.3 ps before the best
   phase of code 2. The margin there was 5.4 mV, against 10.4 mV at the bench's code and
   phase. At ff_cold it chose code 4 and sampled 18.5 ps from that code's best phase, on
   the other hump of a two-humped eye, with 10.5 mV. At tt (code 3, +5.1 ps, 11.7 mV) and
   ss_cold (code 2, -2.8 ps, 13.2 mV) the trained margin held.

   Cause. A run that is error-free over 48 words on the model measures the eye near
   1e-4, where the eyes of codes 2 and 3 are about as wide, while at 1e-12 the longer
   tails of code 2 cost 2.7 mV. Its centre also leans to the slow side of a bathtub that
   falls steeply before the best phase and slowly after it. At ss_hot the statistical eye
   holds 10 mV over only about 1.5 ps round its best phase, less than the interpolator's
   3.9 ps step, so even the best setting of the seeded skew would leave the margin row
   to chance there.

   Fix, first part. The eye search now probes the centre eye: while it walks, the
   centre slicers of banks 0 and 2 sit 8 trim words above their calibrated codes and
   those of banks 1 and 3 as far below, so a setting passes only where the eye is open
   by about 8 mV on both sides (EYE bits 7:5, two words a count). Replayed on the
   training inputs of the CI run of commit fe99d72 with the logic bench, probes of 4, 6,
   8, 10 and 12 words chose codes 2, 3, 3, 3 and none at ss_hot (runs of 9, 9, 8, 6 and
   3 steps, so 12 words times out), and 8 words kept the earlier choices at tt (code 3),
   ss_cold (code 2) and ff_cold (code 4). In a blocks run at ss_hot with the probe of 8
   words, the search chose code 3 at setting 11: the margin there is 8.97 mV, against 5.40
   mV before, and the trained instant lies 5.1 ps after the best phase (row met, 8 ps).
   With doubled wire loads at ss_hot the search still chose code 2 (5.7 mV, -7.8 ps).

   Training that stopped at a crossing. With the probe of 8 words and the interpolator of
   commit 35b5a62, the blocks run at ss_hot with -15 % passives found no code with a
   passing step (the trim there moves 1.36 mV a word, so the probe asks for 11 mV), and
   the eye search ran to its time-out, where it had trained without the probe (code 4,
   3.3 mV). Fix: when no code has a run of four steps under the probe, the search runs
   once more without it, inside one time-out of 18,000 word clocks. Adaptation, which
   takes about 2,300 word clocks, now has 8,192 instead of 16,384, so the time-outs
   still total under 50,000. Replayed with the logic bench on that run's inputs, the
   crossing trains in 19,996 word clocks (code 4, setting 11), and the four locked
   corners train in one pass as before.

   Calibration words read with the probe on. In the CI sign-off run of commit 17019af
   the offset bench read 13.6 to 19.1 mV of residual offset against the specification's
   10 mV. Its calibration run on the logic bench reads the trim bus as the calibration step
   ends, and that is the first word of the eye search, where the centre slicers already
   sit 8 words off. The calibration run now clears the probe through EYE before the train
   command and checks that it reads back 0. An offset run at tt then read 1.84 mV.

   Second attempt, a centre nearer the eye's peak. A deeper probe narrows the run
   towards the phase where the eye opens most. Replayed on the same inputs with the
   narrowest accepted run lowered to one step for the trial, probes of 12 and 14 words
   chose setting 10 at ss_hot (run of 3 steps at code 3, 118.6 ps), where the margin would
   be 9.9 mV, and closed every code at 14 words. At tt the same probe moved the centre one
   step away from the best phase. So no probe depth holds 10 mV at ss_hot, and the probe
   stays at 8 words.

   With the interpolator of commit 35b5a62 (blocks runs at every locked corner outside
   CI), the search chose code 3 at ss_hot (8.88 mV, +5.6 ps from the best phase), code 3 at
   tt (11.74 mV, +4.9 ps), code 2 at ss_cold (13.87 mV, -0.3 ps) and code 5 at ff_cold
   (10.18 mV, +7.2 ps), so ``trained_phase_to_best`` is met at every corner.

   Still open. The margin at the trained code and setting misses 10 mV at ss_hot, because
   the bathtub of code 3 peaks at 10.4 mV and holds 10 mV over about 1.5 ps only. The
   remaining way on is more margin at ss_hot, so that the bathtub holds 10 mV over more
   than one step. On the model of ss_hot (training inputs and terms of the CI run of
   commit fe99d72, code 3, best phase) the margin gains 0.89 mV for 10 % less noise, 0.50
   mV for 0.5 mV less residual offset, 0.47 mV for 2 % more sampling gain, 0.55 mV for 10
   % more compression headroom and 0.95 mV without the stated deterministic jitter, so
   about 1.1 mV more is needed at the trained setting, from the slicer's noise and the
   trim's largest step together. Before the interpolator of commit 35b5a62, the search's
   centre at ff_cold followed steps that ran from 2.4 ps at the ends of a quadrant to 7.9
   ps in its middle, so the centre of a run counted in steps lay early in time (-18.5 ps
   from the best phase of a bathtub that is flat within 1 mV from 108 to 130 ps).

   The lane on the trained point. Before commit 0045fa9 the lane ran at the bench's CTLE
   code, with ck1 placed on the best phase of the statistical eye and trims that the logic
   trained with its eye search off, and ``margin_1e12_at_phase`` was taken there (10.35 mV
   at ss_hot), at a phase that the logic never chooses. The lane now trains the logic with
   the eye search on the model of its corner, with its own raw offsets and the forwarded
   clock at the seeded skew, and runs the deck on the CTLE code, setting and trims that
   came out, with ck1 at the pins 27.75 ps after a symbol. ``margin_1e12_at_phase`` is the
   margin at that point, so the row ``margin_1e12_trained``, which judged the same figure,
   is gone. In a blocks run at ss_hot outside CI (commit 0045fa9, model) the search chose
   code 3 at setting 7, and the margin there is 8.85 mV, 5.6 ps after the best phase, as in
   the CI sign-off run of commit b84d238. The row stays on the pending list with the
   attempts above. A missed margin row does not move the lane to another phase.

   The lane trains on its own raw offsets, so its point can differ from that of blocks,
   which trains on the drawn offsets. In lane runs outside CI (commit 0106b81, schematic,
   margins from the model) it chose code 3 at setting 12 at tt, code 3 at setting 7 at
   ss_hot, code 2 at setting 7 at ss_cold and code 4 at setting 0 at ff_cold, and decided
   every compared bit right at each. Bank 0 sampled 4.8, 5.8, -0.5 and -17.1 ps from the
   statistical eye's best phase, where the model's margin at 1e-12 is 11.75, 8.83, 13.86
   and 10.34 mV. At ff_cold the bathtub of code 4 stays within 1 mV of its 11.30 mV peak
   over those 17 ps and falls steeply just after it, so the search's centre lies on its
   flat side. With doubled wire loads the search chose code 2 at ss_hot (setting 7), where
   the lane's worst eye is 54.1 mV and the model's reads 18.9 % higher, against the 20 %
   of ``model_agreement``. At ss_cold, also at code 2, the model reads 11.9 % higher.

   In the CI sign-off run of commit dbff2c2, with the interpolator's output stage and
   clk_buf sized for the duty row (clk_buf 1.3 ps slower at ss_hot), the blocks bench at
   ss_hot kept code 2 at setting 8 with a run of 7 steps, and the margin there is
   7.36 mV, 2.5 ps before the best phase of code 2, whose bathtub peaks at 7.61 mV. At tt
   (code 3, setting 12), ss_cold (code 3, setting 7) and ff_cold (code 5, setting 0) the
   trained margin is 11.72, 11.64 and 10.11 mV. The lane at ss_hot, on its own raw
   offsets, kept code 3 at setting 7 (8.56 mV at its instant, no bit in error). So at
   ss_hot a change of about a picosecond in the clock path moves the search between the
   two codes, as the review of the self-trained slice found at other skews (T3), and the
   row stays on the pending list. Ranking the codes by margin rather than by the run's
   length is the remaining fix.

   Ranking by the probe's depth (T3). The search was changed to rank the codes by the
   deepest probe at which the centre of each code's run still passes, and to centre the
   phase on the weights that pass at the winner's depth. The attempts below were replayed
   with the logic bench in train mode on the training inputs that the blocks bench wrote
   at each corner on commit 76697b1 (outside CI), at the seeded skew and at others
   spread over the period.
   Their margins come from the model's statistical eye with the noise of the seeded
   code's run for every code, so they resolve codes to a few tenths of a millivolt only.

   1. Ties in depth to the lower code, the middle of the run that passes at the
      winner's depth, 48 words a measurement. Over nine skews at ss_hot the margin at the
      trained point was 6.96 to 9.79 mV and the instant within 6.6 ps of the best phase,
      against 5.03 to 9.09 mV and 8.9 ps for the search by run length. At three skews
      codes 2 and 3 passed as deep as each other, and the tie went to code 2. At ff_cold the
      margin was 8.34 to 10.93 mV, with instants up to 23.0 ps early, and the eye search
      took up to 9,898 word clocks of its 10,000.
   2. Ties to the code with the longer run. At ss_hot one skew still kept code 2
      (7.22 mV), and another kept code 3 but landed 9.2 ps late (8.34 mV).
   3. The walk at 32 words a weight instead of 48, which the ranking no longer needs,
      and ties to the code with fewer failing words one word deeper. Three ways to
      centre were tried over 18 skews at the corners named. The first run of weights with the
      fewest failing words one word deeper (the top of the eye on PRBS7) kept the
      instant within 5.5 ps at ss_hot and 5.1 ps at tt (10.7 ps at ss_cold), but at
      ff_cold it landed near
      106 ps, where the statistical eye of code 4 falls from 9.8 mV at 107.5 ps to 4.4 mV
      at 105 ps, and gave 4.84 mV and 24.6 ps. The middle between the first and last
      weights that pass at the winner's depth gave 7.27 mV and 9.1 ps at ss_hot, 11.46 mV
      and 9.7 ps at tt, 13.74 mV and 7.0 ps at ss_cold and 8.64 mV and 22.9 ps at ff_cold
      (over 36 skews, 6.41 mV and 11.6 ps at ss_hot and 10.28 mV and 17.0 ps at ff_cold).
      The same one word shallower gave 6.09 mV and 11.3 ps at ss_hot, 11.44 mV and
      12.6 ps at tt and 9.87 mV and 15.5 ps at ff_cold over 36 skews. The search by run
      length gave 5.03 mV and 9.1 ps at ss_hot, 11.45 mV and 10.4 ps at tt, 11.29 mV and
      12.0 ps at ss_cold and 9.88 mV and 16.9 ps at ff_cold over the same 18 skews.

   4. A failing depth measured once more before a climb ends, so that one noisy word
      does not cut a code short. At ss_hot code 2 was kept at 3 of 18 skews instead of 5,
      but the deeper records left fewer weights passing at the winner's depth, and the
      centre wandered: 6.88 mV and 11.3 ps at ss_hot, 12.74 mV at ss_cold and 5.44 mV and
      24.3 ps at ff_cold. It was not kept.

   The middle of the passing weights at the winner's depth was the best of these. Unlike
   the top of the eye, it does not land on the cliff at ff_cold, and over 36 skews it gave a better
   worst margin than the walk one word shallower at ss_hot, tt and ff_cold. In blocks runs outside CI on commit 088d224
   (``signoff sim`` one corner at a time, margins from the model), it keeps code 3 at
   setting 38 at ss_hot (9.33 mV, 3.3 ps after the best phase, against 7.36 mV at code 2
   before), code 3 at setting 44 at tt (11.72 mV, +5.0 ps), code 2 at setting 40 at
   ss_cold (13.86 mV, +2.2 ps) and code 4 at setting 49 at ff_cold (10.31 mV, 13.7 ps
   before the best phase). Cold training takes 11,118 to 11,538 word clocks instead of
   11,834 to 11,931. So ``margin_1e12_at_phase`` still misses at ss_hot, and
   ``trained_phase_to_best``, which code 5 met at ff_cold with 7.8 ps, now misses there.
   The lane at ff_cold (``signoff sim`` on commit 088d224, schematic, margins from the
   model) trains to code 4 at setting 49, decides every compared bit right and samples
   1.4 ps before the centre of its own eye, 13.1 ps before the statistical eye's best
   phase, with 10.31 mV there (code 4 at setting 48 and 0 errors with doubled wire
   loads, 1.7 and 13.4 ps, 10.57 mV).

   Cause. The logic sees only the 127 symbol contexts of PRBS7, while the eye at 1e-12
   holds sequences that PRBS7 never sends. On the model's pulse at ss_hot, without noise,
   the centre eye on PRBS7 is 33.1 mV high each side at best for code 3 (117.5 ps) and
   32.0 mV for code 2 (132.5 ps), 1.2 mV apart and less than one trim word, where the
   statistical eye gives 10.3 and 7.6 mV. At some phases the logic measures code 2 a word
   deeper than code 3. At ff_cold the statistical eye of code 4 stays within 1 mV of
   10.8 mV from 110 to 130 ps and peaks at 129.8 ps, 2.5 ps before it falls to 7.1 mV,
   and its PRBS7 eye has two humps of 31.5 mV at 110 ps and 31.1 mV at 127.5 ps. A centre
   on PRBS7 lies near 117 ps, 13 ps from the peak of a bathtub that is flat in between,
   and the only rule that came near the peak also came near the cliff before it.

   The logic bench's cases pass at the tt defaults of the model, where CI runs them. Run
   outside CI on the training inputs of the ss_hot and ff_cold blocks runs above, two
   eye-search cases fail at ss_hot and one at ff_cold. At ss_hot, ``eye_default`` finds a
   run of 2 steps for code 5 where the independent scan, at 48 words in every quadrant,
   finds 4 to 6, and ``eye_centre_5`` keeps code 2, which the scan finds 10 words deep
   against 12 for code 3. At ff_cold, ``eye_probe_fallback``, whose added noise closes
   every code under the deepest probe, keeps code 5 after the search without the probe,
   7 words deep in the scan against 11 for code 4. The search by run length failed two
   cases at ss_hot on the same inputs and none at ff_cold. A single measurement of 48
   words ends a climb, so the depth that the logic finds can lie a word or more under the
   scan's, and the fourth attempt above shows that measuring a failure twice does not
   mend the choice of the phase.

   The search by depth was not kept, and rx_train keeps the search by run length. It
   raises the margin at the seeded skew at ss_hot from 7.36 to 9.33 mV, still under
   10 mV, but it moves the trained instant at ff_cold from 7.8 to 13.7 ps from the best
   phase, and ``trained_phase_to_best`` was met there. A row once met must stay met, so the
   ranking by a figure that follows the margin at 1e-12 stays open. The ranking needs a
   figure that sees the outer eyes too, because at ff_cold the worst of the three eyes,
   not the centre eye that the probe measures, shapes the bathtub's plateau.

   Ties in run length ranked by the probe's depth (T3). The search by run length stays,
   and only the codes tied for the longest run are ranked. After the last code's scan the
   setting walks forward to the centre of each tied code's run, lowest code first, and the
   probe on the centre slicers rises one trim word a measurement of 48 words until the
   centre fails. The depth carries over from one code to the next, so a later code takes
   the record only where it passes at least one word deeper. The setting is then centred
   on the winner's run as before, and the search without the probe is not ranked. The
   attempts were run as ``blocks`` at each corner by ``signoff sim`` outside CI (model),
   beside the same bench on commit 7ec3314 in the same worktree, two runs at a time.
   Those baseline runs differ from the runs of commit 75253d4 in the worst distance over
   the skews at tt (9.7 ps against 11.3 ps) and at ss_cold (8.6 ps against 4.7 ps, code 3
   at the skew of 64.9 ps), so ``trained_phase_to_best_spread`` already missed at ss_cold
   before this change.

   1. Ties in depth to the lower code (commit 7cb5918). Codes and settings change at
      ss_hot only. At the seeded skew the search keeps code 3 at setting 23 instead of
      code 2 at setting 8, and the margin there is 8.55 mV against 7.38 mV, 6.6 ps after
      the best phase instead of 2.4 ps before it. Over the eight skews the worst margin
      rises from 5.37 to 6.77 mV, with code 2 kept at three skews instead of five, but the
      worst distance grows from 8.2 to 11.1 ps. At the skew of 64.9 ps code 3 is kept at
      setting 14, 11.1 ps after its best phase (8.08 mV), where code 2 sampled 1.8 ps
      before its own (7.47 mV). Codes also tie at tt and ff_cold (codes 3 to 5 at tt and
      5 to 7 at ff_cold with the seeded skew), but there the lowest tied code is deepest,
      so every figure at tt, ss_cold and ff_cold stays as before: 11.70, 11.58 and
      10.09 mV and 4.9, 7.1 and 7.6 ps at the seeded skew, and 11.46, 11.41 and 9.88 mV
      and 9.7, 8.6 and 14.9 ps over the skews. Cold training at the seeded skew takes
      12,514, 12,443, 11,891 and 12,312 word clocks at tt, ss_hot, ss_cold and ff_cold
      (11,931, 11,898, 11,891 and 11,834 before), and at most 12,634 over the skews. The
      logic bench passes its 26 cases. rx_train grows from 407 to 441 flops (Yosys on
      rx_train alone), and rx_logic from 1,154 to 1,188 (``make logic-lint``). The blocks
      runs took 182.9, 185.0, 190.7 and 201.1 CPU seconds against 178.0, 191.9, 187.4 and
      192.3 s for the runs beside them, so ff_cold went over its 200 s under the load of
      other work. The training stage took 0.9 to 1.1 s against 0.6 to 0.9 s.
   2. Ties in depth to the higher code, so that a later code takes the record where it
      passes as deep as the record. Replayed with the logic bench in train mode on the
      inputs of the runs above, this changes the choice at two skews of ss_hot and two of
      ss_cold only, so ``blocks`` was run at those two corners. At ss_hot the seeded point
      stays (8.55 mV, +6.6 ps), code 3 is kept at seven skews, and the worst margin over
      the skews rises to 7.06 mV (code 2 at the skew of 242.7 ps), with the worst
      distance still 11.1 ps. At ss_cold code 3 replaces code 2 at the skews of 10.0 and
      170.7 ps, where it samples 6.9 and 10.6 ps after its best phase with 11.60 and
      11.29 mV, so the worst distance grows from 8.6 to 10.6 ps and the worst margin
      falls from 11.41 to 11.29 mV. It gains 0.29 mV at ss_hot for 2.0 ps at ss_cold and
      was not kept. The runs took 208.7 and 216.1 CPU seconds, under the load of other
      work.
   3. Codes within one step of the longest run counted as tied, because a run of
      48-word measurements can lose a weight to noise, with the ranking starting from the
      lowest such code. Replayed in train mode, it changed the seeded choice at ss_cold
      (code 2 at setting 24) and ff_cold, so ``blocks`` was run at ff_cold and ss_hot.
      ss_cold was not run, because ff_cold already ruled the attempt out. At ff_cold code 4 (run of
      9) passed deeper than code 5 (run of 10) and was kept at setting 17, 13.6 ps before
      its best phase with 10.31 mV, so ``trained_phase_to_best`` (7.6 ps before) would be
      lost. Over the skews ff_cold gave 10.30 mV and 15.5 ps. At ss_hot code 4 was kept at
      the skew of 33.0 ps (4.75 mV) and code 2 at that of 99.6 ps (6.86 mV), so the worst
      margin over the skews fell to 4.75 mV. It was not kept. The runs took 215.6 and
      222.8 CPU seconds, under the load of other work.

   The first attempt is kept. It raises the margin at ss_hot at the seeded skew and over
   the skews and leaves every row that was met at tt, ss_cold and ff_cold as it was, but
   ``margin_1e12_at_phase`` still misses at ss_hot, where the bathtub of code 3 peaks at
   10.00 mV, and the worst distance over the skews at ss_hot grows from 8.2 to 11.1 ps,
   still under the 14.9 ps of ff_cold. Code 3 is centred on its run at 48 words, which
   lies late against its best phase at 1e-12, as the cause above describes.

Interpolator jitter in the margin
   The statistical eye took only the stated 0.5 ps rms and 3 ps peak to peak of the bench
   phases, while each phase passes an interpolator and ``clk_buf`` of its own. Their
   jitter from device noise is now measured in the quadrant run of every ``blocks`` and
   lane run (0.30 ps rms at ff_cold to 0.53 ps at ss_cold) and added to the stated 0.5 ps
   in root-sum-square. In ``blocks`` runs by ``signoff sim`` outside CI (model), the
   margin at the trained setting went from 11.720 to 11.707 mV at tt, 7.364 to 7.358 mV
   at ss_hot, 11.640 to 11.589 mV at ss_cold and 10.111 to 10.100 mV at ff_cold (commits
   76697b1 and 094412e). The row ``margin_1e12_at_phase`` still misses at ss_hot for the
   reasons above, and ff_cold keeps 0.10 mV over its 10 mV. No circuit was changed to win
   the margin back. The same pair of runs at ss_hot with doubled wire loads gave 6.466
   and 6.446 mV (jitter 0.48 ps rms), and at the crossing of slow devices at 100 °C,
   0.665 V and -15 % passives 3.867 and 3.861 mV (jitter 0.40 ps rms), so both stay on the
   pending list.

   The four ``blocks`` runs took 150.8 to 171.7 CPU seconds against 136.7 to 194.4 s
   before, under the load of other runs, within their 200 s. The quadrant run and the
   statistical eye together took between 1 s less (tt) and 7 s more (ss_hot) than
   before. The
   run at the crossing took 202.5 s against 197.4 s before, over 200 s, but the budget
   holds the four locked corners only. The ``interp`` bench took 39.8 s at tt against
   32.4 s, and 49.8 and 43.1 s at ff_cold against 37.8 and 37.6 s, in runs one after
   the other, within its 60 s. Of that, the noise deck takes about 1.4 s and the supply
   deck 3.5 to 5.2 s at ff_cold.

   Whole chain at one operating point. The first noise run tied the four pins to one DC
   level that put the buffer's output at half the supply. The chain's gain then carried
   the noise of the early stages to the output as 9.9 V rms at tt, which over the
   output's slope of about 29 mV/ps reads as more than 300 ps. Each stage now gets its own run with its input held by a
   noiseless source, so its noise is its own, and a DC servo with a 0.2 µHz pole sets
   that source.

   Noise summary by device. ngspice prints each device's integrated contribution when a
   noise line ends with a points-per-summary count, but these did not add up to the total
   (0.079 V from one device of the mixer against 2.5 mV in all at tt), and with a
   reference source that drives nothing they read up to 2.7e5 V. The bench takes only
   ``onoise_total`` of each run.

   Threshold by DC sweep. A sweep of the tied pins under ``gminsteps=0`` stopped at
   0.339 V with a time step too small, at the chain's steepest point, so the levels of
   the other stages were not found. The servo replaced the sweep.

Voltage margin past the scan's deepest probe
   The margin scan of the ``blocks`` bench probes the centre slicers from 8 trim words
   above their trained codes to 8 below, 1024 words a step. In the runs of commit c0c8ffd
   (``signoff sim`` at each corner outside CI, model) the trained step passed at both
   ends at every corner, so the voltage margin reads 8 words each way (11.9 to 15.1 mV),
   a lower bound and not the edge of the eye. The model's expected count, taken on the
   inputs of those runs with the depth carried on to 40 words outside the bench, passes
   the trained step to 11 words each way at ss_hot and 12 to 15 words at the other
   corners. The logic bench's scan mode took its depth range as an option, and the
   ``blocks`` bench now scans to 16 words each way at 512 words a step, which keeps the
   scan's CPU. In the runs of commit 75253d4 the trained step passes to 11 words each way
   at ss_hot and 12 to 15 words at the other corners, within two words of the model's
   expectation (Margining in the datasheet).

Training at spread skews
   ``blocks`` now also trains at eight skews, one drawn in each eighth of the period from
   seed 20267, with rows on the worst trained margin (``trained_margin_spread``, 10 mV),
   the worst distance from the best phase (``trained_phase_to_best_spread``, 8 ps) and
   the longest training (``training_spread``, 15,000 word clocks). With the search by
   depth, in the blocks runs of commit 088d224 above, the worst margin is 11.46 mV at tt, 7.04 mV at ss_hot (code 2 at
   one skew, 8.69 to 9.05 mV at code 3 at the seven others), 13.85 mV at ss_cold and
   10.31 mV at ff_cold. The worst distance is 9.6 ps at tt (three skews over 8 ps), 6.3 ps
   at ss_hot, 4.8 ps at ss_cold and 15.6 ps at ff_cold (every skew 9.9 to 15.6 ps early).
   The longest training is 11,568 word clocks. The three attempts above are those for
   these rows. The margin at ss_hot cannot reach 10 mV at every skew while code 3 holds
   10 mV over only about 1.5 ps, and the distance at ff_cold follows the cause above, so
   both rows and the distance at tt stand on the pending list.

   With the search by run length, which rx_train keeps, the blocks runs of commit 75253d4
   (``signoff sim`` one corner at a time outside CI, model) give a worst margin of
   11.44 mV at tt, 5.31 mV at ss_hot (code 2 at five skews, 5.31 to 7.45 mV, and code 3 at
   three, 8.71 to 8.97 mV), 11.96 mV at ss_cold and 9.88 mV at ff_cold (code 5 at one
   skew), and a worst distance of 11.3, 8.3, 4.7 and 15.0 ps. The longest training is
   11,946 word clocks. Both rows stay on the pending list with these figures.

   The spread adds 4.7 to 12.4 s of CPU to a blocks run, the most at ss_hot, where one
   skew trains to a code whose front-end noise is simulated once more. The blocks runs
   took 170 to 194 s, and a repeat of the four at the end gave the same figures in 179 to
   226 s (over the 200 s budget at ss_cold and ff_cold), against 141 to 186 s for the same
   bench on commit 76697b1 in the same worktree. The stages other than the spread, which
   the change leaves alone, took up to 78 s more in the repeat than at commit 76697b1, so
   the rest of the difference is the load of other work on the machine. In the CI
   sign-off run of commit 3c426d1 blocks took 131 to 143 s, to which the spread adds its
   5 to 12 s.

CPU of the sign-off runs
------------------------

Gmin stepping in every operating point
   Each operating point of the slicer, trim and front-end decks went through dynamic gmin
   stepping, because a BSIM-CMG internal node is singular until gmin is added. In the
   trim bisection that was about 60 % of each 0.3 s run. With ``.option gminsteps=0``
   ngspice goes straight to source stepping, and every threshold of the trim deck came
   out the same at tt and within one 0.1 mV bisection step at ss_hot, for half the CPU.

Trim search widened at every word
   With the trim's sign swapped (the planted fault), every prediction pointed the wrong
   way and each of the 28 searches widened to ±0.7 V, 542 runs against 178. The
   prediction now follows the measured slope with its sign, so only the first word of
   each sign widens (206 runs).

Lane CPU against its 540 s
   The lane bench must stay within 540 CPU seconds a corner. Four attempts are recorded.

   1. A 2 ps step limit instead of 1.5 ps, with the channel, front end and trims started
      at their operating point, took the deck from 724 to 812 s to 480 to 523 s, and the
      bench to 730 to 797 s (CI run of commit 0f3310c).
   2. A trim DAC with its sources switched at their source terminals (75 to 47
      transistors) read code 0 at -100 mV and was reverted (see the entry on the trim
      above).
   3. Operating points without gmin stepping, the clk_buf delay of the lane's model taken
      from its bank map, a 1.6 ns bank map and 136 compared symbols (the eye over 128)
      brought the bench to 549 to 569 s a corner (CI run of commit e503374), and 591 to
      705 s in the run of commit ecaa98d, where the same decks took some 15 % more CPU
      under the machine's load.

   The transistor deck alone is 300 to 500 s of it, and its cost is the device count
   times about four Newton iterations a time point. The twelve trim DACs were 900 of the
   1720 transistors, 44 of each DAC's 75 holding static code logic.

   4. The DAC now takes each code bit in both polarities from the logic (``trim_n``), 59
      transistors a DAC and 1528 in the lane, and the lane bench leaves out the block
      runs that the model does not use. In a paired run of both decks the lane deck took
      12.8 % less CPU, and the lane bench at tt took 456 s outside CI, with trained words
      and lane and offset figures unchanged. A few trim thresholds moved by one bisection
      step (0.1 mV), so the largest trim step at tt reads 2.14 mV instead of 2.04 mV, and
      the model's margin at 1e-12 at tt, which takes half that step, went from +0.04 to
      -0.01 mV. In the CI sign-off run of commit 1b168d2 the lane bench took 484 to 518 s
      a corner (390 to 442 s with doubled wire loads), within the 540 s, and ``lane_cpu``
      left ``signoff/pending``.

   The statistical eye that places the sampling phase adds two noise runs and the eye
   itself to the lane, about 6 s. Outside CI, on a machine with a load of 9 to 18 on its
   8 cores, the lane bench took 691 s at ss_hot and 610 s at tt (563 and 527 s with
   doubled wire loads), over the 540 s. A paired run at ss_hot, with and without the
   statistical eye at the same time, took 629 and 632 s, so the excess is the machine's
   load and not the change. The 540 s must be checked again in a CI run.

   With the four interpolators (224 transistors more, 1752 in all) at setting 0, the lane
   deck took 418.8 s at tt and 400.2 s with doubled wire loads, outside CI with the two
   lanes run side by side, and the lane bench 606 and 586 s. The lane_cpu row is unmet
   in that run. An earlier run with 4-fin selects, beside the interpolator benches, took
   493.5 s for the deck and 672 s for the bench.

Lane CPU against its 500 s
   Revision 4 gives the lane bench 500 CPU seconds a corner, at most 400 s of them in the
   transistor deck and at most 100 s for everything else (the block runs for its model,
   the bank map, the raw offsets, training and the statistical eye). In the CI sign-off
   run of commit b84d238 the lane took 747 to 803 s and its deck 523 to 575 s. The runs
   below are ``signoff sim`` runs of the lane outside CI, each from a copy of its commit,
   on the lane that trains its own code and setting (commit 0045fa9, the baseline). Other
   runs held this machine at a load of 2 to 8 on its 8 cores, so each saving is taken
   from a change and its baseline started together, and every lane figure of the two was
   compared.

   1. Behavioural sources. The four bench phases were PULSE sources and each side of the
      transmitter a PWL source. Each corner of those is a breakpoint, after which ngspice
      cuts the step to a tenth and restarts at first order. Of the 6977 time points of the
      tt lane of commit 65949c9, 2021 were steps under 1.5 ps within 8 ps after such a
      corner (1163 after a clock corner and 858 after a transmitter edge). The phases and
      the transmitter are now B sources on the same piecewise-linear waveforms, which set
      no breakpoints, so the step sits at its limit at nearly every point (5283 points at
      tt against 7079). Paired with the baseline, the deck took 391 s against 489 s at tt
      and 453 s against 559 s at ss_hot, and the bank map 47 s against 56 s and 51 s
      against 60 s. The trained code and setting and the bits stayed the same. The eyes
      moved by up to 0.5 mV (worst eye at tt 67.78 against 68.26 mV, at ss_hot 66.12
      against 66.06 mV), the common-mode swing by 0.5 mV, and model agreement at tt went
      from 2.9 % to 3.6 %. The cause is the coarser grid round the edges: over the first
      2.5 ns of the tt lane of commit 65949c9, the slicer-input difference departs from a
      run at a 1 ps step by 0.56 mV rms with breakpoints and by 0.75 mV rms without.
   2. Raw-offset brackets. The raw offsets lay within 0.13 mV of the prediction from the
      skews' slope at tt and ss_hot, against brackets of 1.5 mV and a twentieth of the
      offset. Brackets of 0.5 mV and a fiftieth took 36 threshold runs at tt against 53,
      and 10.5 s against 12.5 s (12.8 s against 18.1 s at ss_hot). At tt the raw offset of
      b3lo read 2.256 mV against 2.288 mV, inside one 0.25 mV bisection step, and its
      trained word went from 45 to 44. Decks with either word gave the same eyes to
      0.01 mV.
   3. Largest step. With the behavioural sources, decks of the baseline's trained point
      run side by side took 439 s at 2 ps, 399 s at 2.25 ps and 385 s at 2.5 ps at tt
      (21,549, 19,733 and 18,466 Newton iterations), and 388 s at 2 ps and 324 s at
      2.5 ps at ss_hot. The table gives how far each deck reads from a run of the same
      trained point at 1 ps with the PULSE sources (906 s at tt), at tt, ss_hot and
      ff_cold.

      ========================== =================== =================== ===================
      Figure                     Baseline, 2 ps      Behavioural, 2 ps   Behavioural, 2.5 ps
      ========================== =================== =================== ===================
      Worst eye height (mV)      -0.18, +0.21, -1.00 -0.66, +0.26, -1.07 -0.59, +0.23, -2.30
      Centre eye height (mV)     -0.09, -0.03, -1.51 -0.38, +0.18, -1.74 -0.59, -0.18, -3.28
      Worst eye width (ps)       +0.14, +0.15, +0.12 +0.16, +0.17, +0.11 +0.19, +0.24, +0.08
      Opening at instants (mV)   +0.11, +0.04, +0.33 -0.22, -0.06, +0.22 +0.08, -0.23, +0.35
      Common-mode swing (mV)     -0.22, -0.34, +0.45 +0.27, -0.86, +0.49 -0.93, -0.42, -4.39
      Bank 0's instant (ps)      +0.07, +0.06, +0.04 +0.08, +0.07, +0.08 +0.18, +0.09, +0.17
      ========================== =================== =================== ===================

      The lane ran at 2.5 ps at all four corners and at tt and ss_hot with doubled wire
      loads (commit a6f877d), with every row met and its deck at 327 to 379 s. At ff_cold,
      however, 2.5 ps doubles the error of the eyes against the 1 ps run, and 2.25 ps
      stopped there at 1.8 ns with a time step too small at a node of the channel ladder,
      with either transmitter source and also with ``xmu=0.45`` (at 3.1 ns). The bank
      map's deck at 4 ps stopped the same way at 0.55 ns at tt. Every stop was at a node
      of the ladder, whose sections (43 pH and 19 fF, under 1 ps of delay each) are far
      faster than such a step, and which step runs through varies with the corner. The
      deck keeps 2 ps.
   4. Tried and left out. Over the first 2.5 ns at tt with the behavioural sources,
      ``reltol=2e-3`` took 2.7 % fewer Newton iterations, ``abstol=1e-9`` 2.3 % fewer and
      ``method=gear`` 2.4 % more. A shorter lead was not tried. dout carries its first
      whole word of decisions at the third clk2g rise (1.06 ns at tt in the bank map), and
      at a 0.25 ns lead the first compared symbol would fall in that word at tt, with no
      word to spare at a slower corner, for 2.4 % of the deck.

   With the sources and brackets of items 1 and 2 at a 2 ps step, the lane at the four
   corners and at tt and ss_hot with doubled wire loads (commit 0106b81, ``signoff sim``
   outside CI, three runs at a time on a machine that nothing else loaded) took the CPU
   seconds below, and every lane row held in every one of these runs.

   ============================ ======= ======= ======= ======= ======= =======
   Stage                        tt      ss_hot  ss_cold ff_cold tt      ss_hot
                                                                wire 2  wire 2
   ============================ ======= ======= ======= ======= ======= =======
   Front end for the model      5.2     5.3     5.6     5.1     5.3     5.3
   Slicer for the model         42.1    48.0    45.1    47.2    41.2    52.4
   Trim gain                    4.6     4.5     4.7     4.9     4.5     4.5
   Sampling gain                4.2     4.2     4.0     4.2     4.1     3.8
   Interpolator quadrant        6.0     6.0     5.8     6.4     5.9     5.8
   Raw offsets                  6.5     6.4     5.5     6.5     5.6     5.8
   Bank map                     30.3    32.0    29.3    30.6    30.8    29.0
   Model and its channel        3.6     4.0     3.5     3.5     3.5     3.6
   Training                     0.5     0.7     0.6     0.5     0.5     0.5
   Statistical eye              4.7     6.6     4.8     4.9     4.9     4.7
   Start conditions and other   3.2     3.2     3.2     3.0     2.9     2.8
   Transistor deck              304.8   294.6   267.5   284.8   267.7   259.4
   Lane bench                   415.7   415.5   379.6   401.6   376.9   377.6
   ============================ ======= ======= ======= ======= ======= =======

   The bench meets its 500 s and the deck its 400 s there. The rest takes 109 to 121 s
   against its 100 s. On the same quiet machine the baseline took 501.1 s at tt,
   started with a second run of this lane (430.7 s, deck 316.4 s against 379.0 s), and
   482.1 s at ss_hot (deck 355.3 s), so the lane saves 14 % of the bench and 17 % of
   the deck there, and 16 % and 20 % in the loaded pair of item 1. Under that load of 5
   to 8 on the 8 cores the same lane took 556 s at tt and 675 s at ss_hot, with the
   deck at 391 and 453 s, so on a loaded machine neither budget holds. Of the rest, the
   slicer's runs for the model take 41 to 52 s (its trim transfer 30 to 34 s and its
   kick 8 to 9 s at tt, ss_hot and ff_cold) and the bank map 29 to 32 s. The block runs
   are decks of the block benches, which the lane calls unchanged, so every second that
   their decks save comes off the lane's rest. A trim transfer 21 s shorter would bring
   the rest within 100 s at every one of these runs. The bank map needs 1.2 ns of the
   whole deck, because dout carries its first whole word of forced decisions at the
   third clk2g rise.

   In the CI sign-off run of commit dbff2c2 (an 8-core AMD EPYC, five sign-off runs at a
   time beside the flow's four threads), with the trim transfer of the short benches
   and the interpolator sized for its duty row, the lane took 479 to 557 s, over its
   500 s at five of its eight runs, and its deck 347 to 410 s, over its 400 s at ss_cold
   with doubled wire loads only. The rest took 125 to 147 s: the slicer's runs for the
   model 40 to 51 s, the bank map 33 to 46 s, the other block runs for the model 28 to
   36 s, and the raw offsets, model, training and statistical eye 19 to 23 s. The three
   attempts above stand, and the lane's 500 s and the rest's 100 s stay printed as
   unmet in the CI log.

   In the CI sign-off run of commit 8f53702, on the same machine type with the same
   benches and circuits, the lane took 364 to 413 s, within its 500 s at all eight runs,
   so the budget holds there. The CPU of one run moves by up to a quarter from one CI run
   to the next on this machine (the flow took 3638 s against 4624 s), so the lane's
   500 s holds with about 20 % to spare at best. In the CI sign-off run of commit
   3c426d1, confined to two cores, the lane took 400 to 486 s.

   The four phase toggles (48 transistors, 1804 in the lane) add no time point and 2 to 35
   Newton iterations to the deck's 22,000. Decks of one trained point run side by side with
   and without them outside CI took 361.7 s against 352.7 s at tt (2.5 % more) and 394.1 s
   against 382.9 s at ff_cold (2.9 % more), almost all of it in loading the devices. With
   the toggles, ``signoff sim`` of the lane outside CI, on a machine with a load of 3 to 8
   on its 8 cores, took 446.0 s at tt, 456.8 s at ss_hot and 498.8 s at tt with doubled
   wire loads, and 565.1 s at ss_cold and 526.5 s at ff_cold, which miss the 500 s. There
   the decks took 392.5 s and 379.4 s against 349 s and 326 s in the CI run of 3c426d1. The
   ff_cold deck without toggles took 382.9 s in the pair above, so under that load the lane
   misses there with or without them, and the ss_cold deck ran 12 % over its CI figure,
   four times the toggles' share. Against the CI run of 3c426d1 the toggles add about 8 to
   11 s a corner, which would take its slowest lane (ss_cold, 486 s) to about 496 s. A true
   single-phase toggle of nine transistors would save about a quarter of that, but its
   output floats while the phase is low and would drift once the phase stops, so the static
   master-slave form is kept. The 500 s must be checked again in a CI run.

CPU and wall time of revision 3
   Revision 3 aims the CI sign-off at 150 CPU minutes, 30 minutes of wall time on eight
   cores and 540 s a lane. In the CI run of commit dac12c0 on an 8-core Intel Xeon at
   2.0 GHz the bench runs took 11,896 CPU seconds (198 minutes), the faults not counted,
   the sign-off 2088 s of wall time and the lane 581 to 619 s a corner, so none of the
   three is met.

   Cause. The flow bench took 4130 s, 2895 s of it in the detailed router on four threads.
   The shared arithmetic path of ``rx_train`` took the routed block from 13,162 to 7,932
   cells (flops, logic and buffers), yet this machine routes about 1.9 times slower than
   the AMD EPYC on which the flow took 3709 s before, so the flow's CPU did not fall. Of
   the routed instances, 1,492 are tie cells, about one a flop. The flow adds them for the
   constant pins of the kit's flops with asynchronous set and reset (read from the cell
   counts of the routed block, not traced pin by pin). The lane's transient
   takes 390 to 423 s with the 20-fin input pairs, and the block runs that
   the lane repeats for its model (trim transfer 51 s, bank map 52 s, statistical eye and
   code screen 29 s) are 190 to 200 s.

   The interpolators, the eye search and the trained statistical eye took the CI run of
   commit fe99d72 to 15,906 CPU seconds (265 minutes) with the planted faults, and 3487 s of
   wall time. The bench runs alone took 13,237 s: the flow 4492 s, the lanes 5237 s (633 to
   676 s each, 10 % more than the same design in the run before it, with the machine's
   load), the block runs 2424 s, the offsets 811 s and the interpolator 242 s. On two cores
   the runs would now need at least 132 minutes, over CI's 120.

   Fix for the flow, not reached. The flow was aimed at about 1500 CPU seconds and taken
   apart in four runs of the flow bench alone (``signoff sim signoff/swetra.toml flow``)
   on the same kind of 8-core Xeon. Other runs held the machine's load average at 4 to
   10 during them, so their CPU seconds run high against a quiet machine, and two runs
   of one netlist can differ by 5 %.

   1. Flops without asynchronous reset wherever every bit is written before it is read:
      the capture, gather and word registers of ``rx_deser``, the sample, history and
      reference words and the msb error count of ``rx_prbs``, the tallies, votes at the
      negative end, sums and weighing of ``rx_train``, and the status hold, mailbox
      fields, slot values and command fields of ``rx_regs``. The status request of
      ``rx_regs`` now leaves reset raised, so the first copy to ``clk_ref`` waits for a
      loaded hold and the snapshot keeps its reset value until then. The state machines,
      flags, counters, codes, trims, readable registers and synchronisers keep their
      reset. This takes the reset off 918 of the 1,702 flops and leaves 787 tie cells
      instead of 1,705. The logic bench passed its 16 cases with a case log identical
      to that of the CI run, the reset test left no output unknown, and the logic bench's
      cold training at tt and calibration at ss_cold and ss_hot, on the parameters of the
      CI run, gave the same figures to the word clock. Yosys put 655 of the new flops on
      the falling edge of the divider's inverted net (``DFFLQx4``), and the tree builder
      gave each of them a clock net of its own, so this run was stopped in the clock tree.
   2. ``DFFLQ*`` on the flow's don't-use list, so that every flop of ``clk_word`` stays on
      its rising edge (``DFFHQx4`` for the flops without reset).
   3. As 2, with 55 % utilisation and 0.65 placement density instead of 35 % and 0.45, and
      the detailed router on the access points that pin access stored before global
      routing (``-no_pin_access``) instead of computing them again.
   4. As 2, with ``-no_pin_access`` and routing on M2 to M5 instead of M2 to M7, because
      M6 and M7 carried under 0.1 % of the global routes. This is the flow as it stands.

   The table gives CPU seconds of the steps from the flow's logs, with the violations left
   after a pass in parentheses.

   ============================== =============== =============== =============== ===============
   Figure                         CI run fe99d72  Run 2           Run 3           Run 4
   ============================== =============== =============== =============== ===============
   Cells after synthesis          9,299           8,746           8,746           8,746
   Flops with reset               1,702           784             784             784
   Tie cells                      1,705           787             787             787
   Routed instances               11,607          10,117          9,803           10,121
   Die side                       66.7 µm         65.3 µm         52.9 µm         65.3 µm
   Wire length after routing      42.0 mm         37.5 mm         32.8 mm         37.6 mm
   Pin access before global route 287 s           356 s           386 s           416 s
   Pin access in detailed route   283 s           341 s           none            none
   Router's first pass            1,234 s (2,309) 1,224 s (2,006) 1,196 s (2,158) 1,236 s (2,098)
   Router's second pass           1,088 s (219)   1,372 s (146)   1,334 s (230)   1,269 s (184)
   Router's third pass            424 s (106)     327 s (49)      669 s (173)     530 s (59)
   Detailed route                 3,259 s         3,666 s         3,581 s         3,181 s
   Global route                   462 s           516 s           549 s           609 s
   Global placement               147 s           91 s            66 s            104 s
   Clock tree                     146 s           121 s           106 s           156 s
   Final report                   162 s           145 s           113 s           146 s
   Flow bench                     4,492 s         4,830 s         4,648 s         4,510 s
   Setup slack, slow and fast     88.0, 100.7 ps  102.1, 107.5 ps 98.0, 105.0 ps  100.2, 106.3 ps
   Hold slack, slow and fast      34.4, 14.2 ps   31.5, 26.4 ps   35.7, 19.0 ps   35.1, 23.8 ps
   Routing violations             0               0               0               0
   ============================== =============== =============== =============== ===============

   The router's first two passes take 1,200 to 1,400 s each whatever the instances (13
   to 16 % fewer), the die area (34 % less) and the routing layers, and together they
   come to about 2,500 s, so these levers cannot bring the flow to 1500 s. The denser
   placement of run 3 made the later passes harder, so the flow keeps 35 % and 0.45. Pin
   access took longer on the loaded machine, with 232 to 247 unique instances instead of
   218 (the flops without reset add a master). Skipping the second pin access saves 283
   to 341 s, and run 4 took 4,510 s against 4,830 s for run 2 of the same netlist.

   The lane, block and offset benches were then cut without easing a row, and every
   figure was compared with the CI run of commit fe99d72. This machine carried a load of
   5 to 14 on its 8 cores at the time (a flow run among it), and the same
   unchanged deck took up to 40 % more CPU from one run to the next, so each CPU saving
   below is taken from runs side by side where it could be, and from counts of runs and
   time points.

   1. The channel's impulse response solved the ladder with a sparse LU at each of its
      3201 frequencies, 4.9 s of Python in every lane, blocks and offset run. The
      unknowns are now ordered along the ladder (reverse Cuthill-McKee) and each
      frequency is one banded solve, 2.6 s. The response moved by 3e-14 of its peak.
   2. The peak-distortion cursors interpolated the pulse 16,384 x 513 times at each CTLE
      code. The UI is 64 samples, so they are now taken by shifting the pulse, 0.12 s a
      code against 0.59 s, with the same cursors to 1e-13. With item 1, the step "model
      and its eye at every code" went from 12.3 to 5.3 s in the lane at tt and from 15.1
      to 5.9 s in blocks, and every figure of the blocks bench except the trim figures
      below stayed the same to its six printed digits.
   3. In the CI logs of the four locked corners and ss_cold with doubled wire loads, the
      trim deck's brackets were 2.4 to 3.4 times the miss of its prediction. A margin of
      2 mV (was 3 mV) and a first slope of 2 mV a step (was 3 mV) still give at least 2.5
      times the miss there, and take 198 runs at tt instead of 226. Each threshold moves
      within its 0.15 mV bisection step, so the largest trim step at tt reads 2.046 mV
      instead of 1.994 mV and the model's margin at 1e-12 at tt 12.70 mV instead of
      12.73 mV. One trained word of the lane at tt moved by one (b1lo 38 to 39). With
      the trim's sign swapped as in the planted fault, the deck at tt widens at the
      first word of each sign only (226 runs) and reads a span of -224.9 mV, so the
      fault still fails ``trim_span``.
   4. The bank map ran 1.6 ns and compared two words. Forced decisions reach dout at the
      third clk2g rise (1.03 to 1.08 ns at the four locked corners and with doubled wire
      loads, the word of the second rise still half in its reset state), so it now stops
      at 1.2 ns and compares that word, each bank twice. ck1_pin_ps, window_open_ps and
      clk_insertion1_ps came out the same at tt, and the step took 45 s against 71 s in
      the two lane runs below.
   5. The lane's transmitter idled 0.6 ns. In the lane waveforms of the CI run the clock
      phases sit within 0.7 ps of their settled edges from the second period on, and the
      first symbol reaches the slicers 80 ps after it leaves, so the lead is now 0.5 ns,
      one period less (10.54 ns of transient at tt instead of 10.79 ns). The received
      symbols line up four symbols earlier (``prbs_latency_symbols`` 24 instead of 28).
   6. The lane deck factors with KLU. Over its first nanosecond at tt it took the same 619
      time points and 2396 Newton iterations as with Sparse 1.3, and 2.3 s of factor and
      solve against 3.8 s. The load of the BSIM-CMG devices is 91 % of the deck.

   In two lane runs at tt outside ``signoff``, before and after these changes, started
   four minutes apart and overlapping for most of their time, the lane bench took 696 s
   and 650 s (deck 487 s and 476 s). The same code under ``signoff sim`` at tt, beside
   a four-thread flow run, took 751 s (deck 529 s) with the same
   figures, and 706 s with doubled wire loads (deck 537 s, CI: 633 s and 456 s), which
   is how far the load moves these numbers. In ``signoff sim`` at ss_hot
   the lane bench took 663 s and 622 s with doubled wire loads (CI run of fe99d72: 676 s
   and 639 s), the deck 510 s and 473 s under a heavier load than CI's (493 s and 460 s
   there). Every lane figure at tt and ss_hot, with either wire load, stayed within
   0.3 mV, 0.2 ps and 0.3 points of model agreement of the CI run, and every row passed
   except ``lane_cpu``, which is still missed.

   In ``signoff sim`` at tt the blocks bench took 253 s and 257 s with doubled wire loads
   (CI: 233 s and 245 s), while its unchanged hold deck took 26 s against CI's 19 s, so
   the saving of items 1 to 3 (about 14 s a run) does not show against the load. At
   ss_hot, under a heavier load still (its unchanged clocking decks took 126 s against
   CI's 83 s), the bench took 329 s and 319 s with doubled wire loads (CI: 248 s and
   239 s). Every figure matched the CI run except the trim figures, the trim gains (in
   their sixth digit) and the margins that take half the trim step: at ss_hot the largest
   trim step reads 3.073 mV instead of 3.027 mV and ``margin_1e12_at_phase`` 10.35 mV
   instead of 10.37 mV. Every blocks row that passed in CI passed again at tt and
   ss_hot, and so did the rows of the two crossings run at each.
   ``trained_phase_to_best`` (8.31 ps) and ``margin_1e12_trained`` (5.38 mV against
   5.40 mV) at ss_hot were missed in the CI run already and are still missed.

   The offset bench gains item 1 alone: its step "channel and calibration" took 2.4 s at
   tt against 6.3 s in CI, and the bench 99 s (CI: 101 s) and 98 s with doubled wire
   loads (CI: 89 s), at ss_hot 115 s and 121 s (CI: 113 s and 108 s), with every figure
   the same as in CI at both corners. Its threshold searches at
   0.25 mV take four to six runs a word from brackets of 1.5 mV and a tenth of the
   predicted move. Saving one run a word would need a margin under 0.8 mV, less than the
   prediction's miss of up to 1.4 mV at the first words.

   These were tried and left out:

   - The lane's model on 28 trim words, without the carries into 80 and 96, would leave
     every trained word the same, but at ss_hot the largest trim step sits at one of those
     carries (3.03 mV against 2.81 mV without them), and the lane's statistical eye takes
     half that step, so its margin would read 0.11 mV high.
   - Looser Newton tolerances buy little, since the deck already runs at its 2 ps step
     limit (619 time points a nanosecond against a floor of 500). Over the first
     nanosecond at tt, ``reltol=2e-3`` took 2336 iterations, ``vntol=1e-5`` 2381 and
     ``method=gear`` 2422, against 2396.
   - The clocking decks of ``blocks`` let the interpolators settle for 500 ps. Starting
     the late selects at their static levels, or the input filters at the state that
     their RC alone gives, still left the clk_buf edges of the first period 1.5 and
     0.7 ps from their settled place, so the settle time stays. KLU in the buffer deck
     gave the same figures for about the same CPU (34.1 s, against 33.6 s for a Sparse
     1.3 run of the deck with the late selects started at their levels).
   - A 1 ps step limit in the hold deck (0.5 ps now) took 25 % less CPU and kept every
     figure at ss_hot within 0.1 %, but at ff_cold the winner's lowest output read
     244.7 mV against 238.2 mV and the hold margin -146.2 mV against -152.7 mV, because
     the coarser step misses the bottom of the dip.

   The lane deck costs what it simulates: four Newton iterations a time point on 1752
   BSIM-CMG devices, at the step limit. Its 160 symbols come from the eye over 128
   symbols after the first 32 and the 136 compared bits. Taken on the CI waveforms, an
   eye over symbols 16 to 144 is within 0.3 mV of the eye over 32 to 160 at the four
   corners (tt 69.96 against 70.07 mV, ss_hot 64.17 against 63.90 mV), and would save
   1 ns of the deck, about 45 s, but it changes what the lane compares and is not done.

   A largest time step of 4 ps in the lane deck instead of 2 ps stopped the transient at
   0.61 ns with a time step too small at a node of the channel ladder (lane at tt outside
   CI), so the deck keeps 2 ps.

   With these cuts, the flops without reset, the probed eye search and the interpolator
   that meets its four rows, the CI run of commit b84d238 took 19,438 CPU seconds (323
   minutes) with the planted faults and 4199 s of wall time, against 15,906 s and 3487 s
   for commit fe99d72. The bench runs alone took 16,381 s: the flow 5593 s (4492 s
   before), the lanes 6174 s (747 to 803 s each, the deck 523 to 575 s, against 5237 s),
   the block runs 3216 s (2424 s), the offsets 1001 s (811 s) and the interpolator 361 s
   (242 s). The interpolator's 20 fF mixing node and SLVT mixer inputs make its own bench
   about 1.5 times slower, the clocking runs of the blocks bench grew from 83 to 101 s
   to 112 to 129 s at the four corners, and the lane's deck pays the same for its four instances, so the new
   interpolator took back more than the bench cuts saved. The flow block gained about 500
   cells for the probe and its second pass, and its router took 4000 s against 3259 s.
   None of the three budgets (150 CPU minutes, 30 minutes of wall time, 540 s a lane) is
   met.

Blocks bench over its 200 s
   Revision 4 gives the blocks bench 200 CPU seconds a run and moves the rows on the front
   end and the trim, the crossing rows and the circuit faults to two short benches,
   ``frontend`` (at most 30 s) and ``trim`` (at most 50 s). The unchanged blocks bench took
   318.8 s at tt and 319.5 s at ss_hot in ``signoff sim``, the two run side by side on a
   machine that other runs held at a load of 2 to 7: the trim transfer 56.9 and 61.8 s,
   the hold sweep 30.7 and 30.8 s, the clocking decks 118.0 and 115.0 s, and the channel
   and front end 29.5 and 27.1 s. The trim bench alone took 42.1 s at tt.

   1. Every run of the trim bisection solved its operating point from zero through source
      stepping, about half the CPU of a run, while ``rshunt=1e12`` or ``itl1=400`` let
      Newton converge directly for the same CPU. The trim deck now starts every solve
      from the operating point of its own first transient (``.nodeset``), and the trim
      bench took 28.0 s at tt with the same span and step. A plain ``op`` first gave those
      nodesets, but it let the SR latch settle on either side, and with fast devices at
      100 °C and 0.665 V it settled opposite to the deck's ``.ic``, so every run there
      fell back to source stepping (52.6 s). A transient of one point holds the ``.ic``
      and took 35.5 s there.
   2. The hold sweep ran each of its twelve runs to the next opening at 285 ps. Latch q
      reaches its lowest and highest values within 40 ps of the window's close at every
      run at tt and ss_hot, so the runs stop at 160 ps and q is read for 60 ps after the
      close. The latch thresholds came from two DC sweeps of 1400 points that solved the
      slicer and trim at every point (3.9 s), and a deck of the latch alone gives the
      same thresholds.
   3. The outer-level swing of the CTLE ran 1.05 ns to swing twice from levels held for
      400 ps. It now starts from the operating point at the upper level and swings once,
      120 ps in all.
   4. The clock buffer decks ran 1100 ps so that the duty could average every whole period
      after the 500 ps of settling. The duty is now taken on the first whole pulse, high or
      low, whose source edges both come after the settling, which needs 820 ps at ss_hot,
      and the decks stop at 900 ps. The duty of each phase moved by at most 0.014 points.
      The lumped deck, whose heavier-phase figures no row or document reads, takes the
      lane's 2 ps step limit as the buffer deck does.
      With the output stage of the interpolator and the clk_buf sized for the duty row
      (see Phase interpolator), the high time at ss_hot still falls by about 0.2 ps over
      the first period after the settling, so this first settled pulse reads phase 0's
      duty about 0.2 points above the last pulse of a 1100 ps run (51.00 % against
      50.82 %). The row on the duty after clk_buf is judged on the interp bench, which
      measures the last period of each setting, so the shorter deck is kept.
   5. The demux deck compared six words over 3750 ps. It compares three over 2250 ps, with
      no error and the other alignments still 20 bits off. Two words leave no clk2g fall
      after the last compared edge to time the launch.

   After items 1 to 5 the blocks bench took 190.2 s at tt and 196.3 s at ss_hot, side by
   side at a load of 4 to 7. Against the unchanged bench, only these figures moved at the
   two corners: the trim words by one bisection step at most (``trim_lsb_mv`` 1.76255 to
   1.76293 mV at tt, ``trim_span_mv`` and ``trim_step_mv`` unchanged), the CTLE's peak
   output and the hold bench's opposite symbol (321.965 to 321.991 mV at tt, 281.088 to
   281.295 mV at ss_hot), its tail VDS (196.575 to 196.535 mV, 205.515 to 205.271 mV),
   ``hold_q_max`` at ss_hot (0.00076 to 0.00041 of the supply, read over the 60 ps), the
   duty of phases 2 and 3 (within 0.014 points, the worst phase unchanged), and the demux
   figures that count words (48 bits in 3 words), its hold (258.11 to 258.23 ps at tt) and
   its earliest launch (7.12 to 7.55 ps at tt, 7.43 to 7.81 ps at ss_hot). Every margin,
   training and model figure stayed the same to its printed digits.

   The 200 s holds only while the machine is lightly loaded. With item 1 as it stands and
   the lumped deck at 2 ps, the bench took 203.6 s at tt and 251.7 s at ss_hot at a load
   of 6 to 9, and 236.8 s at tt with doubled wire loads (``make wire2``). Run side by side
   with the unchanged bench at tt, at a load of 8 to 11, it took 254.1 s against 334.3 s
   (clocking decks 89.5 against 124.4 s, trim 44.8 against 61.8 s, hold 13.6 against
   28.8 s, channel and front end 15.0 against 30.6 s). The stages that this work does not
   touch (trim gain, interpolator quadrant, model, statistical eyes and training) took
   48 to 56 s of each run. The trim bench took 29.8 to 33.5 s at the four corners at a
   load of about 5, and 36.3 to 42.0 s at the four corners, 45.1 and 46.1 s at the two
   crossings and 49.6 and 51.4 s at ss_hot and tt with doubled wire loads at a load of 6
   to 9, so its 50 s was missed once, at tt with doubled wire loads under the heaviest
   load. The frontend bench took 9.4 to 12.3 s a run.

   These were tried and left out:

   - The demux deck on the phases that the buffer deck recorded under the lane's loads,
     one settled period repeated as PWL sources, in place of the interpolators and
     clk_buf: 81.9 s with every recorded point, 58.9 s with the waveform thinned to 1 mV,
     against 49.8 s, because demux2 itself and the breakpoints set the cost.
   - A shorter trim transient. Deciding at 36 or 40 ps instead of 48 ps moved the
     thresholds of the large words at ss_hot by up to 0.25 mV, because a decision near the
     threshold there is not final until then, and a 2 ps step limit moved them by up to
     4.6 mV. The CPU saving could not be told from the machine's load. Starting the clock
     edge 4 ps earlier with the same decision instant still moved the thresholds by up to
     0.16 mV, which is the numerical spread of the search itself.

   In the CI sign-off run of commit dbff2c2 the blocks bench took 186, 193 and 195 s at
   ss_cold, ss_hot and tt and 201 s at ff_cold, one second over its 200 s there, the trim
   bench 29 to 48 s, the frontend bench 12 to 18 s, the offset bench 60 to 72 s and the
   interp bench 30 to 41 s, each within its budget. In the CI sign-off run of commit
   8f53702 the blocks bench took 169 to 172 s, the trim bench 25 to 40 s, the frontend
   bench 9 to 15 s, the offset bench 49 to 65 s and the interp bench 28 to 30 s, and in
   that of commit 3c426d1 on two cores 131 to 143 s, 26 to 32 s, 9 to 11 s, 43 to 51 s
   and 29 to 33 s.

Planted circuit faults on the short benches
   Revision 4 gives the five planted faults 300 CPU seconds together. The circuit faults
   now rerun the short benches at the four corners, in ``signoff sim`` of a scratch copy
   with the patch applied, on a machine at a load of 4 to 8 from other runs.

   ============ =================================== ===================================
   Corner       Trim sign lines swapped, trim       CTLE capacitor unit a decade low,
                bench: ``trim_span_mv``, CPU        frontend bench: model's peaking, CPU
   ============ =================================== ===================================
   tt           -224.9 mV, 53.8 s                   0.51 dB, 21.1 s
   ss_hot       -275.3 mV, 54.8 s                   0.95 dB, 16.0 s
   ss_cold      -229.8 mV, 48.8 s                   1.02 dB, 17.0 s
   ff_cold      -203.8 mV, 48.0 s                   0.18 dB, 18.8 s
   ============ =================================== ===================================

   Both faults are caught at every corner (``trim_span`` at least 120 mV, the model's
   fitted peaking at least 5.5 dB). With the sign swapped the search widens at the first
   word of each sign and takes 226 to 232 runs against 198 to 204. The two took 205 s and
   73 s, 278 s of the 300 s, which leaves 22 s for the logic, flow and interpolator faults,
   so the budget is not met with them. An earlier run of the trim fault, before its
   nodesets came from the transient, took 45, 66, 34 and 35 s.

   The interpolator's fault reruns the interp bench at the four corners, 44.5 to 50.7 s
   each and 192 s in all on the shortened bench (see Interpolator bench against its 60 s),
   against about 350 s before. The logic's fault rebuilds the Verilator bench (28 CPU
   seconds from a clean folder, read with ``time make logic`` on a patched copy) and runs
   the logic bench, and the flow's fault stops after synthesis.

   A trim fault that does not widen the search was tried in place of the swapped sign
   lines: the trim reference resistor entered a decade high, which cuts the span to
   about 30 mV and is caught by ``trim_span`` as well. In three runs side by side at tt
   (each with the two crossing rows' settings that ``signoff sim --corner tt`` adds, at a
   load of about 9), the trim bench took 45.3, 44.6 and 49.6 s with that fault, 53.2,
   54.3 and 54.7 s with the sign swapped and 48.8, 49.4 and 48.6 s without a fault. The
   saving, about 8 s a corner on that machine, does not bring the five under 300 s, so the
   sign fault stays.

   In the CI sign-off run of commit dbff2c2 (an 8-core AMD EPYC, five runs at a time) all
   five were caught, and their bench runs took 328 CPU seconds against the 300 s: the
   swapped trim sign 115 s (28.0 to 30.0 s a corner, ``trim_span_mv`` -203.8 to
   -275.3 mV), the weight bits reversed 113 s (27.7 to 29.3 s a corner,
   ``interp_step_min_ps`` -50.2 to -53.9 ps), the CTLE capacitor unit 48 s (10.4 to
   13.5 s a corner, the model's peaking 0.18 to 1.02 dB), the derate left out 46 s and
   the reversed sign-sign step 6 s (12 failures). The logic fault's rebuild is not in
   that sum. Each circuit fault must be caught at every corner, so the trim and
   interpolator faults alone take four short runs each, 228 s, and the flow's fault
   another 46 s. The 300 s stays missed by about a tenth after the three attempts above
   (the circuit faults moved from the blocks bench to the short benches, the interp bench
   shortened, the trim reference fault tried), and the budget stays printed as unmet in
   the CI log. In the CI sign-off run of commit 8f53702 the five took 323 s (the trim
   sign 114 s, the weight bits 111 s, the CTLE capacitor 47 s, the derate 46 s and the
   sign-sign step 6 s), still over, and in that of commit 3c426d1 on two cores 358 s (the
   trim sign 131 s, the weight bits 119 s, the derate 54 s, the CTLE capacitor 48 s and
   the sign-sign step 7 s).

Interpolator bench against its 60 s
   In the CI run of commit 55dbc47 the interp bench took 86 to 89 s a corner: 36 s for
   phase 0's walk of 134.5 periods and 51 s for the four instances at eight settings,
   four periods each. The figures below are ``signoff sim`` runs beside a run of the bench
   as in that commit at the same corner and time, on a machine that other runs loaded to
   3 to 12 on its 8 cores, so only the ratio of each pair counts.

   1. The four instances' spacing taken from phase 0's walk, as the spacing of the
      walk's edges at s, s + 16, s + 32 and s + 48, read 0.72 ps at tt against 0.025 ps
      from the four instances. At one setting the four instances take the same paths
      through their selects on rotated pins, while the walk compares four quadrants,
      which take different paths and differ by up to 0.7 ps. The four instances still run
      together, at one setting (54) held four and a half periods, which checks their
      wiring; eight settings at the four-period hold added nothing but CPU.
   2. The walk of the duty entries (140.5 periods, on the bank's clock gates with the
      other instances' filters on the pins, 2 ps steps) and the four instances at one
      setting took 53.2, 50.8, 46.1 and 47.9 s at tt, ss_hot, ss_cold and ff_cold beside
      79.0, 79.8, 75.8 and 76.7 s for the bench as before, 0.61 to 0.67 of it, which in CI
      would be 54 to 60 s. The walk's holds cannot shrink: a weight step needs a period to
      settle and a period to measure at ss_hot, and a quadrant change three to settle.
      The bank's clock gates and the pin filters add about 8 % to each time point. Source
      stepping alone (``gminsteps=0``) took the operating point of the four instances
      from 3.7 to 1.5 s with the same figures.
   3. A larger step limit. Against 1 ps steps, the walk's settled edges at tt moved by up
      to 0.06 ps in a step and 0.021 % in duty with 2 ps steps, 0.12 ps and 0.056 % with
      2.5 ps, and 0.16 ps and 0.065 % with 3 ps; 4 ps with ``trtol=1`` moved them by
      0.35 ps. 2.5 ps took 20 % less CPU than 2 ps and is kept for the walk and the four
      instances.

   The bench as kept took 40.4, 40.6, 42.6 and 42.4 s at tt, ss_hot, ss_cold and ff_cold
   beside 72.8, 78.1, 74.7 and 76.4 s for the bench as before, 0.52 to 0.57 of it, or
   about 46 to 51 s against CI's 86 to 89 s. The 60 s must be confirmed in a CI run.
   ``quadrant``, which the blocks and lane benches run for the model, walks with the
   same holds and load and took 9.9 s at tt beside 9.8 s as before.

   With the interpolator's weight bits reversed, as in the planted fault, the bench read
   a smallest step of -50.5, -53.9, -50.2 and -52.0 ps at tt, ss_hot, ss_cold and
   ff_cold and took 44.5, 48.0, 50.7 and 48.7 s, 192 s for the fault at its four corners
   (``signoff sim`` on a machine loaded to 4 to 5), against the 300 s that the plan gives
   all five planted faults.

Offset bench against its 75 s
   Revision 4 of the architecture (Order and cost of the sign-off) gives the offset bench
   75 CPU seconds a run at every corner and wire load. In ``signoff sim -j 1`` runs of
   commit 65949c9 on this machine (schematic) it took 72 to 121 s, and its stage prints put
   about 80 % of that in the threshold deck: 321 to 334 transient runs of 48 ps a corner,
   four to six for each of its 68 searches (36 trim words, four skewed slicers, twelve raw
   offsets, twelve residuals and four in the forced cases). The kick deck, which the blocks
   bench runs too, took 10 to 15 s of the rest, and cal leakage, calibration and Python 4
   to 7 s. Four attempts are recorded.

   1. A shorter transient in the threshold deck, measured on its decks and not built. With
      the step limit held at the 0.96 ps that ``tran 1p 48p`` takes by default, a stop at
      36 ps cut a run's transient from 195 to 160 Newton iterations. Bisected to 0.1 pV,
      the threshold of word 255 at ss_hot moved by 4 µV with the stop at 36 ps and by 1 µV
      at 40 ps, and stayed on the same 1 µV step of the input's six digits at 44 ps. A stop
      whose default step limit follows it (``tran 1p 40p``) moved a threshold at tt by
      0.37 mV, and a ckb edge and a stop 3 ps earlier moved it by 0.1 mV. A decision that
      close to a threshold flips its 0.25 mV cell, and a cell moves words (item 2), so the
      deck keeps its 48 ps. The lane and blocks benches run the same deck.
   2. Brackets on a fixed 0.25 mV grid, evaluated on the model and not built. They would
      take about three runs a search, but each threshold would move within its cell. The
      logic's calibration on the model with the inputs of the run at tt, with every trim
      threshold and raw offset moved by a uniform draw within ±0.125 mV, moved one to three
      of the twelve words in nine of ten draws. Every search must therefore end on the
      cell that the deck's own bisection finds.
   3. The deck's bisection replayed from single runs (commit f27366f). The bench walks each
      bracket's bisection in Python from the edges that ngspice reads, and runs the deck
      once (a bracket of ±1 pV around the input) only at the midpoints within a bound of a
      guess. The guesses are the model's default transfer scaled to the word below for
      sign 0, sign 0 mirrored with the last word's miss for sign 1, a +0 threshold that
      moves against delvtrand and the model's default gains for the skewed slicers, the
      skews' slope for the raw offsets and the model's threshold for the residuals, the
      last two with the last search's miss. Every other midpoint takes its decision from
      the guess. A guessed midpoint that ends as an edge of the final cell is run as well,
      and a wrong one widens the bound and walks again. Replayed on the 545 decks of the
      eight runs of commit 65949c9, with guesses up to 1.5 mV off, it gave every threshold
      to its printed digit. The bench took 165 to 188 runs a corner.
   4. Smaller cuts on top of item 3 (commit 30d31f1). The single runs include a ``.save``
      of the two outputs that the decision reads, which took 7 % off a run of the same
      deck with the same threshold in a paired test. The cal leakage sweep stops at 0.1 V
      instead of 0.25 V and keeps its start, which leaves its 141 points the same to the
      byte and took that deck from 1.96 to 1.40 s. Bracket edges are read by the conversion
      that ngspice applies to ``.csparam`` text, checked against ngspice once a run, and
      the model's defaults are read once.

   The table gives ``cpu_s`` of ``signoff sim -j 1`` runs on this machine (schematic). Old
   and new ran back to back at each corner, one simulation at a time, beside the other
   work on the machine. The kick deck does the same work in every run, and its CPU, given
   as old and new, shows the load: it ranged from 9.4 to 18.6 s, against 10.4 to 15.1 s
   in the first runs of commit 65949c9.

   ================ ========== =================== ========== =================== ===========
   Run              Deck runs  Item 3, old and new Kick (s)   Item 4, old and new Kick (s)
   ================ ========== =================== ========== =================== ===========
   tt               329, 175   106.3, 73.3         12.7, 13.5 100.8, 75.9         13.5, 14.7
   tt, wire 2       329, 175   104.5, 74.9         13.5, 14.8 105.1, 74.3         13.1, 15.2
   ss_hot           334, 181   108.8, 79.9         15.3, 16.3 99.7, 66.3          11.7, 13.0
   ss_hot, wire 2   330, 188   104.7, 81.6         13.3, 15.3 106.7, 67.5         15.1, 11.7
   ss_cold          329, 176   113.6, 80.6         13.6, 15.6 97.2, 51.3          12.9, 9.4
   ss_cold, wire 2  334, 173   109.9, 79.9         13.4, 15.0 89.7, 68.1          12.0, 13.1
   ff_cold          325, 168   125.2, 78.7         15.1, 13.9 116.4, 90.3         13.9, 17.4
   ff_cold, wire 2  321, 165   135.6, 79.4         16.4, 13.6 107.8, 84.8         13.3, 17.6
   ================ ========== =================== ========== =================== ===========

   Every figure that the bench prints, the twelve calibrated words and the forced cases'
   words included, was the same as in the runs of commit 65949c9 in all 36 runs of the new
   bench (126 figures a run, the residual of 1.34 to 2.10 mV and the raw offset of 20.26
   to 20.45 mV among them). The last runs, of commit ab733c4 at the four corners and both
   wire loads, took 74.9, 75.9, 83.3, 90.9, 73.8, 74.1, 73.3 and 76.8 s in the order of
   the table, with the kick deck at 13.9 to 18.6 s.

   Still missed. Side by side the bench takes 0.53 to 0.79 of its old CPU (0.70 on
   average), but on this loaded machine it stays within 75 s in only 7 of the 16 runs of
   items 3 and 4 and in 4 of the last 8. The best figures are those of item 4: 51.3 s at
   ss_cold, 66.3 s at ss_hot, and 67.5 and 68.1 s at ss_hot and ss_cold with doubled wire
   loads. Each search now takes two runs where its guess holds, the two edges of its final
   cell, so the replay leaves little to cut: the trim words take 91 to 117 runs against 72
   for perfect guesses, mostly at words 31 to 127 of sign 0, where the default transfer's
   shape scaled to the word below misses by 1 to 4 mV. The rest of the bench is fixed by
   decks and code that other benches share: the kick deck (9 to 19 s in these runs), and
   the channel response and the imports of the bench script (about 6 s of Python in a run
   at tt outside signoff).
