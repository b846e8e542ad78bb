Phase interpolator and clock buffer noise of each stage at its threshold
* supplies
vpi vdd_pi 0 {vdd}
vclk vdd_clk 0 {vdd}

* setting pins, weight 8 of quadrant 0
vq1 q1 0 0
vq0 q0 0 0
vw3 w3 0 {vdd}
vw2 w2 0 0
vw1 w1 0 0
vw0 w0 0 0

.subckt pair cka ckb ckc ckd q1 q0 w3 w2 w1 w0 vdd_pi vdd_clk
xpi cka ckb ckc ckd q1 q0 w3 w2 w1 w0 pi vdd_pi 0 phase_interp
xbuf pi ph vdd_clk 0 clk_buf
xload ph vdd_clk bank_load
.ends pair

* Each stage's input is held by a noiseless source, so the noise at its output is
* the stage's own. A servo sets each held level so that the output sits at half the
* supply. Its 1 F capacitor puts the pole near 0.2 uHz, far below the noise sweep, where
* the loop has no gain left.
vhalf half 0 {vdd/2}

* copy a: filters on quiet pins, output inverter on a held mixing node, buffer output
* stage on a held middle node
vpins pins 0 {vdd/2}
xa pins pins pins pins q1 q0 w3 w2 w1 w0 vdd_pi vdd_clk pair
rservo1 xa.pi lowpass1 1meg noisy=0
cservo1 lowpass1 0 1
bhold1 xa.xpi.mix 0 v = {vdd/2} + 100*(v(lowpass1) - v(half))
rservo2 xa.ph lowpass2 1meg noisy=0
cservo2 lowpass2 0 1
bhold2 xa.xbuf.mid 0 v = {vdd/2} + 100*(v(lowpass2) - v(half))

* copy b: mixer on held filter nodes, buffer input stage on a held output
xb pinb pinb pinb pinb q1 q0 w3 w2 w1 w0 vdd_pi vdd_clk pair
vpinb pinb 0 {vdd/2}
rservo3 xb.xpi.mix lowpass3 1meg noisy=0
cservo3 lowpass3 0 1
bhold3 filtered 0 v = {vdd/2} + 100*(v(lowpass3) - v(half))
vhold_a xb.xpi.slow_a filtered 0
vhold_b xb.xpi.slow_b filtered 0
vhold_c xb.xpi.slow_c filtered 0
vhold_d xb.xpi.slow_d filtered 0
rservo4 xb.xbuf.mid lowpass4 1meg noisy=0
cservo4 lowpass4 0 1
bhold4 xb.pi 0 v = {vdd/2} + 100*(v(lowpass4) - v(half))

* noise input reference, noiseless and unconnected to the pairs
vref ref 0 dc 0 ac 1
rref ref 0 1k noisy=0

* The KLU solver gives no .noise results, so this deck uses Sparse 1.3.
.option sparse

* operating point by source stepping alone
.option gminsteps=0

.control
set num_threads=1
op

* levels of the free outputs
let value = v(xa.xpi.slow_a)
echo "noise_level_slow_a = $&value"
let value = v(xb.xpi.mix)
echo "noise_level_mix = $&value"
let value = v(xa.pi)
echo "noise_level_pi = $&value"
let value = v(xb.xbuf.mid)
echo "noise_level_mid = $&value"
let value = v(xa.ph)
echo "noise_level_ph = $&value"

* output noise of each stage
noise v(xa.xpi.slow_a) vref dec 5 1e6 1e12
let value = onoise_total
echo "noise_rms_slow_a = $&value"
noise v(xb.xpi.mix) vref dec 5 1e6 1e12
let value = onoise_total
echo "noise_rms_mix = $&value"
noise v(xa.pi) vref dec 5 1e6 1e12
let value = onoise_total
echo "noise_rms_pi = $&value"
noise v(xb.xbuf.mid) vref dec 5 1e6 1e12
let value = onoise_total
echo "noise_rms_mid = $&value"
noise v(xa.ph) vref dec 5 1e6 1e12
let value = onoise_total
echo "noise_rms_ph = $&value"
echo deck_finished
.endc
.end
