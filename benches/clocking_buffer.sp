Clock buffers under their lane loads
* supply and slicer inputs
vdd vdd 0 {vdd}
vinp inp 0 0.51
vinn inn 0 0.49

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

* buffers, with the whole load and the slicer and trim share sensed apart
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

* slicers and trims, bank k on phases k and k+1
xslo0 inp inn slice0 slice1 slo0p slo0n vdd 0 slicer
xtlo0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice0 slice1 slo0p slo0n vdd 0 trim_dac
xsmid0 inp inn slice0 slice1 smid0p smid0n vdd 0 slicer
xtmid0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice0 slice1 smid0p smid0n vdd 0 trim_dac
xshi0 inp inn slice0 slice1 shi0p shi0n vdd 0 slicer
xthi0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice0 slice1 shi0p shi0n vdd 0 trim_dac

xslo1 inp inn slice1 slice2 slo1p slo1n vdd 0 slicer
xtlo1 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice1 slice2 slo1p slo1n vdd 0 trim_dac
xsmid1 inp inn slice1 slice2 smid1p smid1n vdd 0 slicer
xtmid1 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice1 slice2 smid1p smid1n vdd 0 trim_dac
xshi1 inp inn slice1 slice2 shi1p shi1n vdd 0 slicer
xthi1 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice1 slice2 shi1p shi1n vdd 0 trim_dac

xslo2 inp inn slice2 slice3 slo2p slo2n vdd 0 slicer
xtlo2 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice2 slice3 slo2p slo2n vdd 0 trim_dac
xsmid2 inp inn slice2 slice3 smid2p smid2n vdd 0 slicer
xtmid2 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice2 slice3 smid2p smid2n vdd 0 trim_dac
xshi2 inp inn slice2 slice3 shi2p shi2n vdd 0 slicer
xthi2 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice2 slice3 shi2p shi2n vdd 0 trim_dac

xslo3 inp inn slice3 slice0 slo3p slo3n vdd 0 slicer
xtlo3 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice3 slice0 slo3p slo3n vdd 0 trim_dac
xsmid3 inp inn slice3 slice0 smid3p smid3n vdd 0 slicer
xtmid3 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice3 slice0 smid3p smid3n vdd 0 trim_dac
xshi3 inp inn slice3 slice0 shi3p shi3n vdd 0 slicer
xthi3 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd slice3 slice0 shi3p shi3n vdd 0 trim_dac

* demux on every phase, data held
xdemux 0 vdd vdd 0 0 0 vdd vdd load0 load1 load2 load3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ clk2g vdd 0 demux2

* phase toggles beside the demux
xtog0 load0 tog0 vdd 0 clk_toggle
xtog1 load1 tog1 vdd 0 clk_toggle
xtog2 load2 tog2 vdd 0 clk_toggle
xtog3 load3 tog3 vdd 0 clk_toggle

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

* Start from zero, because the held nodes of demux2 have no DC path. The 2 ps step
* limit is the lane's, and moves the insertion delay by less than 0.05 ps from 1 ps.
* The run ends once every phase has two edges from sources that rose or fell after
* the 500 ps of settling, 820 ps at ss_hot.
tran 1p 900p 0 2p uic
set wr_singlescale
set wr_vecnames
wrdata clock_buffer.dat v(ckin0) v(ckin1) v(ckin2) v(ckin3) v(ph0) v(ph1) v(ph2) v(ph3)
+ i(vload0) i(vload1) i(vload2) i(vload3) i(vslice0) i(vslice1) i(vslice2) i(vslice3)
echo deck_finished
.endc
.end
