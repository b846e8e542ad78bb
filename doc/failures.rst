Design failures
===============

Each failure met while the slice was designed is kept here with its cause and fix, so the
same trap is not walked into twice. Figures are from schematic simulations in ngspice.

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

Kick on the next bank (open)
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

   The lane carries the kick in its transistor simulation, and its worst eye is 59 to
   70 mV over the corners against the 30 mV limit, so the kick is inside the measured
   eye. The row ``kick`` stays on ``signoff/pending`` with its figure. The same stress
   case (5 mV decision, -150 mV symbol 30 ps into the window) drives q of the unchanged
   slicer down to 0.88 of vdd at ss_hot, a thin hold margin that no bench covers yet.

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

Half-rate chain at wire=2
   With doubled wire loads the half-rate enable stuck and clk2g stopped, because each
   retimer's two buffer inverters took longer than the 62.5 ps between phases. Each
   retimer now reads the held node of the flop before it.

Benches
-------

Parameters in ``.control``
   ``tran {tstop}`` inside ``.control`` does not evaluate parameters. The decks put
   ``.tran`` in the netlist and call ``run``.

Kit device names
   PMOS lines named ``P...`` were rejected, because the PDK's OSDI devices must start
   with N.

Lane
----

Operating point of the whole slice
   The lane's operating point failed through gmin and source stepping, because the SR
   latches, flops and divider are bistable with both inputs inactive. The lane now starts
   with ``uic`` from zero and idles the transmitter for 0.6 ns while the bias and the
   center tap settle.

Bank map cut short
   With the forced-level run stopped at 1.7 ns, the second-last ``clk2g`` cycle still held
   decisions from power-up at ss_cold, and ``bank_map_errors`` read 1 (2 at wire 2) although
   the last cycle mapped every bank correctly. The run now lasts 2.2 ns, so the two cycles
   compared come after the demux pipeline has filled at every corner.
