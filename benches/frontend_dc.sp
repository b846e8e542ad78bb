Frontend DC and step: pad_term and CTLE into twelve precharged slicers

* supplies
Vdd vdd 0 {vdd}
Vddctle vddctle 0 {vdd}

* transmitter, 50 ohm per side at 0.55 V common mode
Vcm cm 0 0.55
Vtxp txp cm dc 0 pwl(0 0.225 20p 0.225 30p -0.225 120p -0.225)
Etxn txn cm txp cm -1
Rtxp txp padp 50
Rtxn txn padn 50

* front end
Xpad padp padn inp inn vdd 0 pad_term
Xctle inp inn outp outn code0 code1 code2 cal vddctle 0 ctle
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcal cal 0 0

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

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

* steps=0 leaves out the outer-level steps, which the model does not use
.csparam steps=steps

.control
set num_threads=1
op
let supply = v(vdd)
set supplyvolts = "$&supply"
alter @vcode0[dc] = $supplyvolts
alter @vcode1[dc] = $supplyvolts
alter @vcode2[dc] = $supplyvolts

* transfer with cal released and asserted
dc vtxp -0.25 0.25 0.0025
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata transfer_run vin vout v(xctle.sp) v(xctle.sn)
alter @vcal[dc] = $supplyvolts
dc vtxp -0.25 0.25 0.0025
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata transfer_cal vin vout v(xctle.sp) v(xctle.sn)

* Full swing between the outer levels, from the operating point at the upper one,
* where the tails sit lowest. Its overshoot peaks 25 to 30 ps after the edge.
if steps > 0
  alter @vcal[dc] = 0
  tran 0.5p 120p
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  wrdata step vin vout v(xctle.sp) v(xctle.sn)
end
echo deck_finished
.endc
.end
