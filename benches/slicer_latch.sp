Shortest set pulse that the SR latch holds
* supplies
vdd vdd 0 {vdd}

* set pulse with 5 ps edges, width taken at half the supply
vset s_n 0 pwl(0 {vdd} 20p {vdd} 25p 0 {20p + width*1p} 0 {25p + width*1p} {vdd})
vreset r_n 0 {vdd}
xlatch s_n r_n q vdd 0 sr_latch
cq q 0 {1f*cspread}
.ic v(q)=0
.param width=12

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1
let lo = 0
let hi = 24
let runs = 0

* bisect the width to 0.1 ps, a run holds when q ends above 90 % of the supply
while hi - lo > 0.1
  let mid = (lo + hi)/2
  alterparam width = $&mid
  reset
  tran 0.5p 150p
  let last = length(time) - 1
  let held = v(q)[last]/v(vdd)[last]
  if held > 0.9
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let runs = runs + 1
end

* the full range must hold at its top, or the search found nothing
if hi = 24
  echo "the latch did not hold even a 24 ps pulse"
  quit 1
end
echo "latch_min_pulse_ps = $&hi"
echo deck_finished
.endc
.end
