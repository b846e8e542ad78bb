Frontend AC: pad_term and CTLE into twelve precharged slicers

* supplies
Vdd vdd 0 {vdd}
Vddctle vddctle 0 {vdd}

* transmitter, 50 ohm per side at 0.55 V common mode
Vcm cm 0 0.55
Vtxp txp cm dc 0 ac 0.5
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

* output impedance probe, off for the gain runs
Iprobe outn outp dc 0 ac 0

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

.control
set num_threads=1
op
let supply = v(vdd)
set supplyvolts = "$&supply"
let outcm = 500*(v(outp)+v(outn))
let power = -1e6*supply*i(vddctle)
let tailp = 1000*v(xctle.sp)
echo "ctle_outcm_mv = $&outcm"
echo "ctle_power_uw = $&power"
echo "ctle_tail_vds_idle_mv = $&tailp"

* gain at every code
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alter @vcode0[dc] = $bit0 * $supplyvolts
      alter @vcode1[dc] = $bit1 * $supplyvolts
      alter @vcode2[dc] = $bit2 * $supplyvolts
      ac dec 40 1e6 1e11
      let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
      wrdata gain_code$bit2$bit1$bit0 gain
    end
  end
end

* input impedance at code 7
let zin = (v(padp)-v(padn))/((v(txp)-v(padp))/50)
wrdata zin zin

* output impedance with the input held by the pad
alter @vtxp[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e6 1e11
let zout = v(outp)-v(outn)
wrdata zout zout
echo deck_finished
.endc
.end
