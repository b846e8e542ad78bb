Phase interpolator and clock buffer delay against their supply
* bench phases, each pair on its own 100 ohm
vck0 src0 0 pulse(0 {vdd} 0 10p 10p 115p 250p)
vck1 src1 0 pulse(0 {vdd} 62.5p 10p 10p 115p 250p)
vck2 src2 0 pulse(0 {vdd} 125p 10p 10p 115p 250p)
vck3 src3 0 pulse({vdd} 0 62.5p 10p 10p 115p 250p)

* setting pins, weight 8 of quadrant 0
vq1 q1 0 0
vq0 q0 0 0
vw3 w3 0 {vdd}
vw2 w2 0 0
vw1 w1 0 0
vw0 w0 0 0

.subckt pair src0 src1 src2 src3 q1 q0 w3 w2 w1 w0 ph supply
rck0 src0 ck0 100
rck1 src1 ck1 100
rck2 src2 ck2 100
rck3 src3 ck3 100
xpi ck0 ck1 ck2 ck3 q1 q0 w3 w2 w1 w0 pi supply 0 phase_interp
xbuf pi ph supply 0 clk_buf
xload ph supply bank_load
.ends pair

* the pair's supply raised and lowered by supply_step
vhigh high 0 {vdd + supply_step}
vlow low 0 {vdd - supply_step}
xhigh src0 src1 src2 src3 q1 q0 w3 w2 w1 w0 ph_high high pair
xlow src0 src1 src2 src3 q1 q0 w3 w2 w1 w0 ph_low low pair

* operating point by source stepping alone
.option gminsteps=0

.tran 1p {tstop} 0 1p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata interp_supply.dat v(src0) v(ph_high) v(ph_low)
echo deck_finished
.endc
.end
