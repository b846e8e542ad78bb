Phase interpolator walked through its settings
* supplies, the interpolator apart from the buffer
vpi vdd_pi 0 {vdd}
vclk vdd_clk 0 {vdd}

* bench phases through 100 ohm
vck0 src0 0 pulse(0 {vdd} 0 10p 10p 115p 250p)
vck1 src1 0 pulse(0 {vdd} 62.5p 10p 10p 115p 250p)
vck2 src2 0 pulse(0 {vdd} 125p 10p 10p 115p 250p)
vck3 src3 0 pulse({vdd} 0 62.5p 10p 10p 115p 250p)
rck0 src0 ck0 100
rck1 src1 ck1 100
rck2 src2 ck2 100
rck3 src3 ck3 100

* input filters of the other three instances on each pin
* In rx_afe every pin feeds four interpolators, and the pin's sag into their filters
* moves the duty after clk_buf by 0.06 to 0.13 %. Each branch stands for three copies of
* phase_interp's input filter in parallel, which load the pins as the other three
* instances do, within 0.01 % of duty.
rothers0 ck0 others0 {5k*rspread/3}
cothers0 others0 0 {3*(8f*cspread+0.15f*wire)}
rothers1 ck1 others1 {5k*rspread/3}
cothers1 others1 0 {3*(8f*cspread+0.15f*wire)}
rothers2 ck2 others2 {5k*rspread/3}
cothers2 others2 0 {3*(8f*cspread+0.15f*wire)}
rothers3 ck3 others3 {5k*rspread/3}
cothers3 others3 0 {3*(8f*cspread+0.15f*wire)}

* phase 0's interpolator and buffer, setting pins and clock load from the stimulus files
vpin0 ck0 pin0 0
vpin1 ck1 pin1 0
vpin2 ck2 pin2 0
vpin3 ck3 pin3 0
xpi0 pin0 pin1 pin2 pin3 q1 q0 w3 w2 w1 w0 pi0 vdd_pi 0 phase_interp
xbuf0 pi0 ph0 vdd_clk 0 clk_buf
vload0 ph0 load0 0
xload0 load0 vdd_clk bank_load

* operating point by source stepping alone
.option gminsteps=0

* A 2.5 ps step limit moves the settled edges of the walk by at most 0.12 ps from
* 1 ps steps, against 0.06 ps for 2 ps steps, for 20 % less CPU.
.tran 1p {tstop} 0 2.5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata interp_walk.dat v(ck0) v(ph0) i(vpi) i(vpin0) i(vpin1) i(vpin2) i(vpin3) i(vload0) v(xpi0.slow_a) v(xpi0.slow_b) v(xpi0.mix) v(pi0) v(xbuf0.mid)
echo deck_finished
.endc
.end
