Slicer delay against the sense-amplifier delay equation
* supplies and trim at code 0
vdd vdd 0 {vdd}
vcode code 0 0
vcodeb codeb 0 {vdd}

* transient copy, window opens on the ckb edge
vcka cka_src 0 {vdd}
vckb ckb_src 0 pwl(0 0 20p 0 30p {vdd})
rcka cka_src cka 100
rckb ckb_src ckb 100
vip inp 0 {0.5+vid/2}
vin inn 0 {0.5-vid/2}
xslicer inp inn cka ckb outp outn vdd 0 slicer
xtrim code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb cka ckb outp outn vdd 0 trim_dac
xlatch outn outp q vdd 0 sr_latch
cq q 0 {1f*cspread}
.ic v(q)=0

* operating-point copy, both clocks high and both outputs forced together
vforcep fop 0 dc {vforce} ac 1
vforcen fon 0 dc {vforce} ac 1
vcm cm 0 0.5
xforced cm cm vdd vdd fop fon vdd 0 slicer

* The operating point with both clocks high is the state after the cut, so the cut
* node is held closed for the start of evaluation and released for regeneration.
vcut xforced.cut 0 dc {vdd}
xforcedtrim code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb vdd vdd fop fon vdd 0 trim_dac
xforcedlatch fon fop fq vdd 0 sr_latch
cfq fq 0 {1f*cspread}
.param vid=5m vforce=0.7

* balanced copy, outputs tied so that they settle together with the cut held closed
xbalanced cm cm vdd vdd fb fb vdd 0 slicer
vcutbalanced xbalanced.cut 0 dc {vdd}
xbalancedtrim code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb vdd vdd fb fb vdd 0 trim_dac

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

* transients=0 stops after the equation's terms, which are all that the noise estimate uses
.csparam transients=transients

.control
set num_threads=1

* start of evaluation, outputs at the supply
op
let value = v(vdd)
set supply = $&value
let value = -i(vforcep)*1e6
set arm_ua = $&value
let value = abs(@n.xforced.nlatpp[vth])
set vthp = $&value
let value = @n.xforced.ninp[gm]*1e6
set gm_in_us = $&value
let value = v(fb)
set balanced = $&value
alterparam vforce = $supply
reset
ac lin 1 1e9 1e9
let value = abs(imag(i(vforcep)))/(2*pi*1e9)*1e15
set c_ff = $&value

* start of regeneration, outputs one PMOS threshold down, latch alone after the cut
let value = $supply - $vthp
set vregen = $&value
alterparam vforce = $vregen
reset
alter vcut dc = 0
op
let value = (@n.xforced.nlatp[gm] + abs(@n.xforced.nlatpp[gm]))*1e6
set gm_regen_us = $&value
ac lin 1 1e9 1e9
let value = abs(imag(i(vforcep)))/(2*pi*1e9)*1e15
set c_regen_ff = $&value

* regeneration from the level that integration leaves
* The outputs are driven in antiphase, so the cross-coupled pair's Miller capacitance
* and its negative conductance count as they do once the outputs split.
alterparam vforce = $balanced
reset
alter vcut dc = 0
alter vforcen acphase = 180
op
ac lin 1 1e9 1e9
let value = abs(imag(i(vforcep)))/(2*pi*1e9)*1e15
set c_diff_ff = $&value
let value = real(i(vforcep))*1e6
set g_diff_us = $&value
echo "supply = $supply"
echo "arm_ua = $arm_ua"
echo "vthp = $vthp"
echo "gm_in_us = $gm_in_us"
echo "c_ff = $c_ff"
echo "gm_regen_us = $gm_regen_us"
echo "c_regen_ff = $c_regen_ff"
echo "balanced = $balanced"
echo "c_diff_ff = $c_diff_ff"
echo "g_diff_us = $g_diff_us"

* window, outputs and latch at both inputs, timed by the bench
if transients > 0
  alterparam vid = 5m
  reset
  tran 0.5p 100p
  wrdata delay_5m.dat v(ckb) v(outp) v(outn) v(q) v(xslicer.cut)
  destroy all
  alterparam vid = 50m
  reset
  tran 0.5p 100p
  wrdata delay_50m.dat v(ckb) v(outp) v(outn) v(q) v(xslicer.cut)
  destroy all
end
echo deck_finished
.endc
.end
