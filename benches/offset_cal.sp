Cal leakage: pad_term and CTLE with cal asserted into twelve precharged slicers

* supplies
Vdd vdd 0 {vdd}
Vddctle vddctle 0 {vdd}

* transmitter, 50 ohm per side at 0.55 V common mode
Vcm cm 0 0.55
Vtxp txp cm dc 0
Etxn txn cm txp cm -1
Rtxp txp padp 50
Rtxn txn padn 50

* front end at code 7 with cal asserted
Xpad padp padn inp inn vdd 0 pad_term
Xctle inp inn outp outn vdd vdd vdd vdd vddctle 0 ctle

* twelve slicers held in precharge
Xs1 outp outn 0 0 s1p s1n vdd 0 slicer
Xs2 outp outn 0 0 s2p s2n vdd 0 slicer
Xs3 outp outn 0 0 s3p s3n vdd 0 slicer
Xs4 outp outn 0 0 s4p s4n vdd 0 slicer
Xs5 outp outn 0 0 s5p s5n vdd 0 slicer
Xs6 outp outn 0 0 s6p s6n vdd 0 slicer
Xs7 outp outn 0 0 s7p s7n vdd 0 slicer
Xs8 outp outn 0 0 s8p s8n vdd 0 slicer
Xs9 outp outn 0 0 s9p s9n vdd 0 slicer
Xs10 outp outn 0 0 s10p s10n vdd 0 slicer
Xs11 outp outn 0 0 s11p s11n vdd 0 slicer
Xs12 outp outn 0 0 s12p s12n vdd 0 slicer

.control
set num_threads=1
* The bench reads the transfer at the inner level of either sign. The sweep stops past
* +75 mV but keeps its start, because each point starts from the one before it.
dc vtxp -0.25 0.1 0.0025
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata transfer_cal vin vout v(xctle.sp) v(xctle.sn)
echo deck_finished
.endc
.end
