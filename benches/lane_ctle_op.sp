Pad termination and CTLE at their operating point
* The transmitter sets the pads' DC level through the channel, and the slicers
* load the CTLE outputs with gates only, so the two cells alone give the lane's
* operating point of the front end.
vdd vdd 0 {vdd}
Vpadp padp 0 {common_mode}
Vpadn padn 0 {common_mode}
Vctle0 ctle0 0 {vdd*(ctle_code - 2*floor(ctle_code/2))}
Vctle1 ctle1 0 {vdd*(floor(ctle_code/2) - 2*floor(ctle_code/4))}
Vctle2 ctle2 0 {vdd*floor(ctle_code/4)}
Vcal cal 0 0
xpad padp padn inp inn vdd 0 pad_term
xctle inp inn cp cn ctle0 ctle1 ctle2 cal vdd 0 ctle

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1
op
let value = v(xpad.ctap)
echo "start_ctap = $&value"
let value = v(inp)
echo "start_inp = $&value"
let value = v(inn)
echo "start_inn = $&value"
let value = v(cp)
echo "start_cp = $&value"
let value = v(cn)
echo "start_cn = $&value"
let value = v(xctle.bias)
echo "start_bias = $&value"
let value = v(xctle.sp)
echo "start_sp = $&value"
let value = v(xctle.sn)
echo "start_sn = $&value"
let value = v(xctle.x0)
echo "start_x0 = $&value"
let value = v(xctle.y0)
echo "start_y0 = $&value"
let value = v(xctle.x1)
echo "start_x1 = $&value"
let value = v(xctle.y1)
echo "start_y1 = $&value"
let value = v(xctle.x2)
echo "start_x2 = $&value"
let value = v(xctle.y2)
echo "start_y2 = $&value"
let value = v(xctle.calb)
echo "start_calb = $&value"
echo deck_finished
.endc
.end
