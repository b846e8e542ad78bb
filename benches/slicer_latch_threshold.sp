SR latch input thresholds
* The latch alone is swept, so each point solves a dozen transistors.
vdd vdd 0 {vdd}
vthrset tset 0 {vdd}
vthrrst trst 0 {vdd}
xlatch tset trst tq vdd 0 sr_latch
ctq tq 0 {1f*cspread}
.nodeset v(tq)={vdd*held}
.param held=1

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1
op
let supply = v(vdd)
let value = supply/2
set half = $&value
set top = $&supply
destroy all

* reset input falling against a held 1, then set input against a held 0
alterparam held = 1
reset
dc vthrrst $top 0 -0.5m
meas dc reset_threshold find v(trst) when v(tq)=$half fall=1
let value = 1e3*reset_threshold
echo "latch_reset_threshold_mv = $&value"
destroy all
alterparam held = 0
reset
dc vthrset $top 0 -0.5m
meas dc set_threshold find v(tset) when v(tq)=$half rise=1
let value = 1e3*set_threshold
echo "latch_set_threshold_mv = $&value"
destroy all
echo deck_finished
.endc
.end
