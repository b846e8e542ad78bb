Swetra front-end pulse response
* Supplies
Vctle vdd_ctle 0 {vdd}
Vbank vdd_bank 0 {vdd}

* Transmitter behind 50 ohm and 150 fF per side
Rtxp txp_src txp 50
Rtxn txn_src txn 50
Ctxp txp 0 150f
Ctxn txn 0 150f
xchannel txp txn padp padn channel

* Pads and CTLE at the code under test
Vctle0 ctle0 0 {vdd*(ctle_code - 2*floor(ctle_code/2))}
Vctle1 ctle1 0 {vdd*(floor(ctle_code/2) - 2*floor(ctle_code/4))}
Vctle2 ctle2 0 {vdd*floor(ctle_code/4)}
Vcal cal 0 0
xpad padp padn inp inn vdd_ctle 0 pad_term
xctle inp inn cp cn ctle0 ctle1 ctle2 cal vdd_ctle 0 ctle

* Twelve slicers in precharge as the CTLE load
xs0 cp cn 0 0 s0p s0n vdd_bank 0 slicer
xs1 cp cn 0 0 s1p s1n vdd_bank 0 slicer
xs2 cp cn 0 0 s2p s2n vdd_bank 0 slicer
xs3 cp cn 0 0 s3p s3n vdd_bank 0 slicer
xs4 cp cn 0 0 s4p s4n vdd_bank 0 slicer
xs5 cp cn 0 0 s5p s5n vdd_bank 0 slicer
xs6 cp cn 0 0 s6p s6n vdd_bank 0 slicer
xs7 cp cn 0 0 s7p s7n vdd_bank 0 slicer
xs8 cp cn 0 0 s8p s8n vdd_bank 0 slicer
xs9 cp cn 0 0 s9p s9n vdd_bank 0 slicer
xs10 cp cn 0 0 s10p s10n vdd_bank 0 slicer
xs11 cp cn 0 0 s11p s11n vdd_bank 0 slicer

.tran 0.5p {tstop} 0 1p

.control
save v(cp) v(cn) v(padp) v(padn)
run
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(cp) v(cn) v(padp) v(padn)
echo deck_finished
.endc
.end
