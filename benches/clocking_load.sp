Clock buffers on lumped loads
* supply
vdd vdd 0 {vdd}

* bench phases through 100 ohm
vck0 src0 0 pulse(0 {vdd} 0 10p 10p 115p 250p)
vck1 src1 0 pulse(0 {vdd} 62.5p 10p 10p 115p 250p)
vck2 src2 0 pulse(0 {vdd} 125p 10p 10p 115p 250p)
vck3 src3 0 pulse({vdd} 0 62.5p 10p 10p 115p 250p)
rck0 src0 ckin0 100
rck1 src1 ckin1 100
rck2 src2 ckin2 100
rck3 src3 ckin3 100

* interpolators at setting 0, each phase's own instance taking the pins in rx_afe's order
vpi vdd_pi 0 {vdd}
xpi0 ckin0 ckin1 ckin2 ckin3 0 0 0 0 0 0 pi0 vdd_pi 0 phase_interp
xpi1 ckin1 ckin2 ckin3 ckin0 0 0 0 0 0 0 pi1 vdd_pi 0 phase_interp
xpi2 ckin2 ckin3 ckin0 ckin1 0 0 0 0 0 0 pi2 vdd_pi 0 phase_interp
xpi3 ckin3 ckin0 ckin1 ckin2 0 0 0 0 0 0 pi3 vdd_pi 0 phase_interp

* buffers, phase 0 carrying the heavier load
xbuf0 pi0 ph0 vdd 0 clk_buf
xbuf1 pi1 ph1 vdd 0 clk_buf
xbuf2 pi2 ph2 vdd 0 clk_buf
xbuf3 pi3 ph3 vdd 0 clk_buf
vload0 ph0 load0 0
vload1 ph1 load1 0
vload2 ph2 load2 0
vload3 ph3 load3 0
vslice0 load0 slice0 0
vslice1 load1 slice1 0
vslice2 load2 slice2 0
vslice3 load3 slice3 0
cload0 slice0 0 {heavy}
cload1 slice1 0 {load}
cload2 slice2 0 {load}
cload3 slice3 0 {load}

* start the interpolators' input filters at their mean
* The run starts from these values with uic, because an operating point with the
* filters held there fails to converge at ss_cold.
.ic v(xpi0.slow_a)={vdd/2}
.ic v(xpi0.slow_b)={vdd/2}
.ic v(xpi0.slow_c)={vdd/2}
.ic v(xpi0.slow_d)={vdd/2}
.ic v(xpi1.slow_a)={vdd/2}
.ic v(xpi1.slow_b)={vdd/2}
.ic v(xpi1.slow_c)={vdd/2}
.ic v(xpi1.slow_d)={vdd/2}
.ic v(xpi2.slow_a)={vdd/2}
.ic v(xpi2.slow_b)={vdd/2}
.ic v(xpi2.slow_c)={vdd/2}
.ic v(xpi2.slow_d)={vdd/2}
.ic v(xpi3.slow_a)={vdd/2}
.ic v(xpi3.slow_b)={vdd/2}
.ic v(xpi3.slow_c)={vdd/2}
.ic v(xpi3.slow_d)={vdd/2}

.control
set num_threads=1
* two settled edges of every phase and the lane's 2 ps step limit, as in the buffer deck
tran 1p 900p 0 2p uic
set wr_singlescale
set wr_vecnames
wrdata clock_load.dat v(ckin0) v(ckin1) v(ckin2) v(ckin3) v(ph0) v(ph1) v(ph2) v(ph3)
+ i(vload0) i(vload1) i(vload2) i(vload3) i(vslice0) i(vslice1) i(vslice2) i(vslice3)
echo deck_finished
.endc
.end
