Demux timing and bit order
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

* buffers with the slicer and trim load of the buffer bench
xbuf0 pi0 ph0 vdd 0 clk_buf
xbuf1 pi1 ph1 vdd 0 clk_buf
xbuf2 pi2 ph2 vdd 0 clk_buf
xbuf3 pi3 ph3 vdd 0 clk_buf
cph0 ph0 0 {phase_load}
cph1 ph1 0 {phase_load}
cph2 ph2 0 {phase_load}
cph3 ph3 0 {phase_load}

* decoder outputs through 1 kohm, sources data0..data7 come from the stimulus file
rd0 data0 d0 1k
rd1 data1 d1 1k
rd2 data2 d2 1k
rd3 data3 d3 1k
rd4 data4 d4 1k
rd5 data5 d5 1k
rd6 data6 d6 1k
rd7 data7 d7 1k

* demux with the input load of the logic
xdemux d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ clk2g vdd 0 demux2
cdout0 dout0 0 1f
cdout1 dout1 0 1f
cdout2 dout2 0 1f
cdout3 dout3 0 1f
cdout4 dout4 0 1f
cdout5 dout5 0 1f
cdout6 dout6 0 1f
cdout7 dout7 0 1f
cdout8 dout8 0 1f
cdout9 dout9 0 1f
cdout10 dout10 0 1f
cdout11 dout11 0 1f
cdout12 dout12 0 1f
cdout13 dout13 0 1f
cdout14 dout14 0 1f
cdout15 dout15 0 1f
cclk2g clk2g 0 2f

* Start from zero, because the held nodes of demux2 have no DC path. The step limit
* is the lane's 2 ps.
.tran 1p {tstop} 0 2p uic

* start the interpolators' input filters at their mean, since the run starts from zero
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
run
set wr_singlescale
set wr_vecnames
wrdata demux.dat v(ph0) v(ph1) v(ph2) v(ph3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(clk2g)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
echo deck_finished
.endc
.end
