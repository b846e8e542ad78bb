Pad termination and CTLE output noise at the trained code
* supplies
vdd vdd 0 {vdd}
vddctle vddctle 0 {vdd}

* transmitter, 50 ohm per side at 0.55 V common mode
* Its resistors are noiseless, because the transmitter's noise is not the receiver's.
vcm cm 0 {common_mode}
vtxp txp cm dc 0 ac 0.5
etxn txn cm txp cm -1
rtxp txp padp 50 noisy=0
rtxn txn padn 50 noisy=0

* front end at the trained code, cal released
xpad padp padn inp inn vdd 0 pad_term
xctle inp inn outp outn ctle0 ctle1 ctle2 cal vddctle 0 ctle
vctle0 ctle0 0 {vdd*(ctle_code - 2*floor(ctle_code/2))}
vctle1 ctle1 0 {vdd*(floor(ctle_code/2) - 2*floor(ctle_code/4))}
vctle2 ctle2 0 {vdd*floor(ctle_code/4)}
vcal cal 0 0

* twelve slicers held in precharge
xs1 outp outn 0 0 s1p s1n vdd 0 slicer
xs2 outp outn 0 0 s2p s2n vdd 0 slicer
xs3 outp outn 0 0 s3p s3n vdd 0 slicer
xs4 outp outn 0 0 s4p s4n vdd 0 slicer
xs5 outp outn 0 0 s5p s5n vdd 0 slicer
xs6 outp outn 0 0 s6p s6n vdd 0 slicer
xs7 outp outn 0 0 s7p s7n vdd 0 slicer
xs8 outp outn 0 0 s8p s8n vdd 0 slicer
xs9 outp outn 0 0 s9p s9n vdd 0 slicer
xs10 outp outn 0 0 s10p s10n vdd 0 slicer
xs11 outp outn 0 0 s11p s11n vdd 0 slicer
xs12 outp outn 0 0 s12p s12n vdd 0 slicer

* The KLU solver gives no .noise results, so this deck uses Sparse 1.3.
.option sparse

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1
op
let value = (v(outp)+v(outn))/2
echo "noise_ctle_outcm_v = $&value"
let value = v(ctle2)*4 + v(ctle1)*2 + v(ctle0)
let value = value/v(vdd)
echo "noise_ctle_code = $&value"
ac dec 20 1e6 1e12
let gain = (v(outp)-v(outn))/(v(txp)-v(txn))
wrdata ctle_gain gain
noise v(outp,outn) vtxp dec 20 1e6 1e12
setplot noise1
wrdata ctle_onoise onoise_spectrum
echo deck_finished
.endc
.end
