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

Lane
----

Operating point of the whole slice
   The lane's operating point failed through gmin and source stepping, because the SR
   latches, flops and divider are bistable with both inputs inactive. The lane now starts
   with ``uic`` from zero and idles the transmitter for 0.6 ns while the bias and the
   center tap settle.
