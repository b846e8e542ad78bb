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

* phase 0's interpolator and buffer on the lumped bank load, setting pins from the stimulus file
xpi0 ck0 ck1 ck2 ck3 q1 q0 w3 w2 w1 w0 pi0 vdd_pi 0 phase_interp
xbuf0 pi0 ph0 vdd_clk 0 clk_buf
cload0 ph0 0 {load}

.tran 1p {tstop} 0 2p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata interp_walk.dat v(ck0) v(ph0) i(vpi) i(vck0) i(vck1) i(vck2) i(vck3)
echo deck_finished
.endc
.end
