Slicer aperture centre from a step across the window
* supplies and trim at code 0
vdd vdd 0 {vdd}
vcode code 0 0
vcodeb codeb 0 {vdd}

* clocks behind 100 ohm with 10 ps edges, window 62.5 ps between the ckb rise and the cka fall
vcka cka_src 0 pulse(0 {vdd} -42.5p 10p 10p 115p 250p)
vckb ckb_src 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
rcka cka_src cka 100
rckb ckb_src ckb 100

* input steps from -step to +step with a 5 ps edge centred on the step time
vip inp 0 pwl(0 {0.5-step/2} {moment-2.5p} {0.5-step/2} {moment+2.5p} {0.5+step/2})
vin inn 0 pwl(0 {0.5+step/2} {moment-2.5p} {0.5+step/2} {moment+2.5p} {0.5-step/2})

* slicer, trim and latch with a decoder-like load
xslicer inp inn cka ckb outp outn vdd 0 slicer
xtrim code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb cka ckb outp outn vdd 0 trim_dac
xlatch outn outp q vdd 0 sr_latch
cq q 0 {1f*cspread}
.ic v(q)=0
.param step=10m moment=1n

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1
op
let value = v(vdd)/2
set half = $&value
destroy all

* window opening at the slicer pins
tran 0.5p 100p
meas tran opening when v(ckb)=$half rise=1
set opensec = "$&opening"
destroy all

* Each run reads the decision from the outputs as the window closes. A step
* before the aperture gives a 1 and a step after it a 0.
let early = -20
let late = 44
let runs = 0
foreach end early late
  let offset = $end
  let moment = $opensec + offset*1e-12
  alterparam moment = $&moment
  reset
  tran 0.5p 100p
  meas tran highside find v(outp) when v(cka)=$half fall=1
  meas tran lowside find v(outn) when v(cka)=$half fall=1
  let value = highside - lowside
  echo "decision_$end = $&value"
  destroy all
  let runs = runs + 1
end

* bisect the step time to 0.25 ps, at most twelve runs
let lo = early
let hi = late
let halvings = 0
while hi - lo > 0.25
  if halvings >= 12
    break
  end
  let mid = (lo + hi)/2
  let moment = $opensec + mid*1e-12
  alterparam moment = $&moment
  reset
  tran 0.5p 100p
  meas tran highside find v(outp) when v(cka)=$half fall=1
  meas tran lowside find v(outn) when v(cka)=$half fall=1
  if highside > lowside
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let halvings = halvings + 1
  let runs = runs + 1
end
echo "aperture_low_ps = $&lo"
echo "aperture_high_ps = $&hi"
echo "runs = $&runs"
echo deck_finished
.endc
.end
