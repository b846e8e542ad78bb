Four phase interpolators at one setting
* supplies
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

* interpolators as rx_afe places them, setting pins from the stimulus file
xpi0 ck0 ck1 ck2 ck3 q1 q0 w3 w2 w1 w0 pi0 vdd_pi 0 phase_interp
xpi1 ck1 ck2 ck3 ck0 q1 q0 w3 w2 w1 w0 pi1 vdd_pi 0 phase_interp
xpi2 ck2 ck3 ck0 ck1 q1 q0 w3 w2 w1 w0 pi2 vdd_pi 0 phase_interp
xpi3 ck3 ck0 ck1 ck2 q1 q0 w3 w2 w1 w0 pi3 vdd_pi 0 phase_interp

* buffers on the clock load from the stimulus files
xbuf0 pi0 ph0 vdd_clk 0 clk_buf
xbuf1 pi1 ph1 vdd_clk 0 clk_buf
xbuf2 pi2 ph2 vdd_clk 0 clk_buf
xbuf3 pi3 ph3 vdd_clk 0 clk_buf
xload0 ph0 vdd_clk bank_load
xload1 ph1 vdd_clk bank_load
xload2 ph2 vdd_clk bank_load
xload3 ph3 vdd_clk bank_load

* operating point by source stepping alone
.option gminsteps=0

* the walk's step limit
.tran 1p {tstop} 0 2.5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata interp_spacing.dat v(ck0) v(ck1) v(ck2) v(ck3) v(ph0) v(ph1) v(ph2) v(ph3)
echo deck_finished
.endc
.end
