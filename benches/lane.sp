Swetra transistor lane
* Code word from register bits, each bit with its complement
.subckt code_word b0 b1 b2 b3 b4 b5 b6 b7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vss params: code=0
Vb0 b0 vss {vdd*(code - 2*floor(code/2))}
Vb1 b1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
Vb2 b2 vss {vdd*(floor(code/4) - 2*floor(code/8))}
Vb3 b3 vss {vdd*(floor(code/8) - 2*floor(code/16))}
Vb4 b4 vss {vdd*(floor(code/16) - 2*floor(code/32))}
Vb5 b5 vss {vdd*(floor(code/32) - 2*floor(code/64))}
Vb6 b6 vss {vdd*(floor(code/64) - 2*floor(code/128))}
Vb7 b7 vss {vdd*floor(code/128)}
Vbb0 bb0 vss {vdd*(1 - code + 2*floor(code/2))}
Vbb1 bb1 vss {vdd*(1 - floor(code/2) + 2*floor(code/4))}
Vbb2 bb2 vss {vdd*(1 - floor(code/4) + 2*floor(code/8))}
Vbb3 bb3 vss {vdd*(1 - floor(code/8) + 2*floor(code/16))}
Vbb4 bb4 vss {vdd*(1 - floor(code/16) + 2*floor(code/32))}
Vbb5 bb5 vss {vdd*(1 - floor(code/32) + 2*floor(code/64))}
Vbb6 bb6 vss {vdd*(1 - floor(code/64) + 2*floor(code/128))}
Vbb7 bb7 vss {vdd*(1 - floor(code/128))}
.ends code_word

* Supplies by block
Vctle vdd_ctle 0 {vdd}
Vbank vdd_bank 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vdemux vdd_demux 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vpi vdd_pi 0 {vdd}

* Transmitter behind 50 ohm and 150 fF per side
Rtxp txp_src txp 50
Rtxn txn_src txn 50
Ctxp txp 0 150f
Ctxn txn 0 150f
xchannel txp txn padp padn channel

* Bench phases through 100 ohm, high for 125 ps with 10 ps edges. Behavioural sources set
* no breakpoints: after each PULSE corner ngspice cut the step to a tenth and restarted at
* first order, which took a sixth of the lane's time points.
Bph0 ph0_src 0 V = (time < 0) ? 0 : pwl(time - 250p*floor(time/250p),
+ 0, 0, 10p, vdd, 125p, vdd, 135p, 0, 250p, 0)
Bph1 ph1_src 0 V = (time < 62.5p) ? 0 : pwl(time - 62.5p - 250p*floor((time - 62.5p)/250p),
+ 0, 0, 10p, vdd, 125p, vdd, 135p, 0, 250p, 0)
Bph2 ph2_src 0 V = (time < 125p) ? 0 : pwl(time - 125p - 250p*floor((time - 125p)/250p),
+ 0, 0, 10p, vdd, 125p, vdd, 135p, 0, 250p, 0)
Bph3 ph3_src 0 V = (time < 62.5p) ? vdd : pwl(time - 62.5p - 250p*floor((time - 62.5p)/250p),
+ 0, vdd, 10p, 0, 125p, 0, 135p, vdd, 250p, vdd)
Rph0 ph0_src ck0 100
Rph1 ph1_src ck1 100
Rph2 ph2_src ck2 100
Rph3 ph3_src ck3 100

* Register settings, the interpolator's from pi_setting (16 * quadrant + weight)
Vctle0 ctle0 0 {vdd*(ctle_code - 2*floor(ctle_code/2))}
Vctle1 ctle1 0 {vdd*(floor(ctle_code/2) - 2*floor(ctle_code/4))}
Vctle2 ctle2 0 {vdd*floor(ctle_code/4)}
Vcal cal 0 0
Vpi_q1 pi_q1 0 {vdd*floor(pi_setting/32)}
Vpi_q0 pi_q0 0 {vdd*(floor(pi_setting/16) - 2*floor(pi_setting/32))}
Vpi_w3 pi_w3 0 {vdd*(floor(pi_setting/8) - 2*floor(pi_setting/16))}
Vpi_w2 pi_w2 0 {vdd*(floor(pi_setting/4) - 2*floor(pi_setting/8))}
Vpi_w1 pi_w1 0 {vdd*(floor(pi_setting/2) - 2*floor(pi_setting/4))}
Vpi_w0 pi_w0 0 {vdd*(pi_setting - 2*floor(pi_setting/2))}
xw0lo b0lo0 b0lo1 b0lo2 b0lo3 b0lo4 b0lo5 b0lo6 b0lo7 b0lob0 b0lob1 b0lob2 b0lob3 b0lob4 b0lob5 b0lob6 b0lob7 0 code_word code={trim_lo0}
xw0mid b0mid0 b0mid1 b0mid2 b0mid3 b0mid4 b0mid5 b0mid6 b0mid7 b0midb0 b0midb1 b0midb2 b0midb3 b0midb4 b0midb5 b0midb6 b0midb7 0 code_word code={trim_mid0}
xw0hi b0hi0 b0hi1 b0hi2 b0hi3 b0hi4 b0hi5 b0hi6 b0hi7 b0hib0 b0hib1 b0hib2 b0hib3 b0hib4 b0hib5 b0hib6 b0hib7 0 code_word code={trim_hi0}
xw1lo b1lo0 b1lo1 b1lo2 b1lo3 b1lo4 b1lo5 b1lo6 b1lo7 b1lob0 b1lob1 b1lob2 b1lob3 b1lob4 b1lob5 b1lob6 b1lob7 0 code_word code={trim_lo1}
xw1mid b1mid0 b1mid1 b1mid2 b1mid3 b1mid4 b1mid5 b1mid6 b1mid7 b1midb0 b1midb1 b1midb2 b1midb3 b1midb4 b1midb5 b1midb6 b1midb7 0 code_word code={trim_mid1}
xw1hi b1hi0 b1hi1 b1hi2 b1hi3 b1hi4 b1hi5 b1hi6 b1hi7 b1hib0 b1hib1 b1hib2 b1hib3 b1hib4 b1hib5 b1hib6 b1hib7 0 code_word code={trim_hi1}
xw2lo b2lo0 b2lo1 b2lo2 b2lo3 b2lo4 b2lo5 b2lo6 b2lo7 b2lob0 b2lob1 b2lob2 b2lob3 b2lob4 b2lob5 b2lob6 b2lob7 0 code_word code={trim_lo2}
xw2mid b2mid0 b2mid1 b2mid2 b2mid3 b2mid4 b2mid5 b2mid6 b2mid7 b2midb0 b2midb1 b2midb2 b2midb3 b2midb4 b2midb5 b2midb6 b2midb7 0 code_word code={trim_mid2}
xw2hi b2hi0 b2hi1 b2hi2 b2hi3 b2hi4 b2hi5 b2hi6 b2hi7 b2hib0 b2hib1 b2hib2 b2hib3 b2hib4 b2hib5 b2hib6 b2hib7 0 code_word code={trim_hi2}
xw3lo b3lo0 b3lo1 b3lo2 b3lo3 b3lo4 b3lo5 b3lo6 b3lo7 b3lob0 b3lob1 b3lob2 b3lob3 b3lob4 b3lob5 b3lob6 b3lob7 0 code_word code={trim_lo3}
xw3mid b3mid0 b3mid1 b3mid2 b3mid3 b3mid4 b3mid5 b3mid6 b3mid7 b3midb0 b3midb1 b3midb2 b3midb3 b3midb4 b3midb5 b3midb6 b3midb7 0 code_word code={trim_mid3}
xw3hi b3hi0 b3hi1 b3hi2 b3hi3 b3hi4 b3hi5 b3hi6 b3hi7 b3hib0 b3hib1 b3hib2 b3hib3 b3hib4 b3hib5 b3hib6 b3hib7 0 code_word code={trim_hi3}

* Receiver slice, each slicer with its own threshold mismatch
xafe padp padn ck0 ck1 ck2 ck3 ctle0 ctle1 ctle2 cal
+ pi_q1 pi_q0 pi_w3 pi_w2 pi_w1 pi_w0
+ b0lo0 b0lo1 b0lo2 b0lo3 b0lo4 b0lo5 b0lo6 b0lo7
+ b0lob0 b0lob1 b0lob2 b0lob3 b0lob4 b0lob5 b0lob6 b0lob7
+ b0mid0 b0mid1 b0mid2 b0mid3 b0mid4 b0mid5 b0mid6 b0mid7
+ b0midb0 b0midb1 b0midb2 b0midb3 b0midb4 b0midb5 b0midb6 b0midb7
+ b0hi0 b0hi1 b0hi2 b0hi3 b0hi4 b0hi5 b0hi6 b0hi7
+ b0hib0 b0hib1 b0hib2 b0hib3 b0hib4 b0hib5 b0hib6 b0hib7
+ b1lo0 b1lo1 b1lo2 b1lo3 b1lo4 b1lo5 b1lo6 b1lo7
+ b1lob0 b1lob1 b1lob2 b1lob3 b1lob4 b1lob5 b1lob6 b1lob7
+ b1mid0 b1mid1 b1mid2 b1mid3 b1mid4 b1mid5 b1mid6 b1mid7
+ b1midb0 b1midb1 b1midb2 b1midb3 b1midb4 b1midb5 b1midb6 b1midb7
+ b1hi0 b1hi1 b1hi2 b1hi3 b1hi4 b1hi5 b1hi6 b1hi7
+ b1hib0 b1hib1 b1hib2 b1hib3 b1hib4 b1hib5 b1hib6 b1hib7
+ b2lo0 b2lo1 b2lo2 b2lo3 b2lo4 b2lo5 b2lo6 b2lo7
+ b2lob0 b2lob1 b2lob2 b2lob3 b2lob4 b2lob5 b2lob6 b2lob7
+ b2mid0 b2mid1 b2mid2 b2mid3 b2mid4 b2mid5 b2mid6 b2mid7
+ b2midb0 b2midb1 b2midb2 b2midb3 b2midb4 b2midb5 b2midb6 b2midb7
+ b2hi0 b2hi1 b2hi2 b2hi3 b2hi4 b2hi5 b2hi6 b2hi7
+ b2hib0 b2hib1 b2hib2 b2hib3 b2hib4 b2hib5 b2hib6 b2hib7
+ b3lo0 b3lo1 b3lo2 b3lo3 b3lo4 b3lo5 b3lo6 b3lo7
+ b3lob0 b3lob1 b3lob2 b3lob3 b3lob4 b3lob5 b3lob6 b3lob7
+ b3mid0 b3mid1 b3mid2 b3mid3 b3mid4 b3mid5 b3mid6 b3mid7
+ b3midb0 b3midb1 b3midb2 b3midb3 b3midb4 b3midb5 b3midb6 b3midb7
+ b3hi0 b3hi1 b3hi2 b3hi3 b3hi4 b3hi5 b3hi6 b3hi7
+ b3hib0 b3hib1 b3hib2 b3hib3 b3hib4 b3hib5 b3hib6 b3hib7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clk2g tog0 tog1 tog2 tog3
+ vdd_ctle vdd_bank vdd_latch vdd_demux vdd_clk vdd_pi 0 rx_afe
+ mismatch_b0lo={mismatch_b0lo} mismatch_b0mid={mismatch_b0mid} mismatch_b0hi={mismatch_b0hi} mismatch_b1lo={mismatch_b1lo} mismatch_b1mid={mismatch_b1mid} mismatch_b1hi={mismatch_b1hi}
+ mismatch_b2lo={mismatch_b2lo} mismatch_b2mid={mismatch_b2mid} mismatch_b2hi={mismatch_b2hi} mismatch_b3lo={mismatch_b3lo} mismatch_b3mid={mismatch_b3mid} mismatch_b3hi={mismatch_b3hi}

* The operating point of the latches, flops and divider does not converge, so the
* transient starts with uic. The slow nodes (channel, termination, CTLE, trim
* references) start at their operating point from the start conditions that the
* bench script includes, and the transmitter idles until the clocks have settled.
* The step limit is 2 ps. Started from zero, bank 1's first window at ff_cold
* failed to converge at 2 ps. Above 2 ps the channel ladder's sections ring at the
* step: 2.25 ps stopped at ff_cold and 4 ps at tt with a time step too small there.
.tran 0.5p {tstop} 0 2p uic

* Factor with KLU, which takes the same time points and iterations as Sparse 1.3 here
* and saves its factor and solve time. The lane has no .noise and no operating point.
.option klu

* The interpolators' input filters start at their mean, not at zero.
.ic v(xafe.xpi0.slow_a)={vdd/2}
.ic v(xafe.xpi0.slow_b)={vdd/2}
.ic v(xafe.xpi0.slow_c)={vdd/2}
.ic v(xafe.xpi0.slow_d)={vdd/2}
.ic v(xafe.xpi1.slow_a)={vdd/2}
.ic v(xafe.xpi1.slow_b)={vdd/2}
.ic v(xafe.xpi1.slow_c)={vdd/2}
.ic v(xafe.xpi1.slow_d)={vdd/2}
.ic v(xafe.xpi2.slow_a)={vdd/2}
.ic v(xafe.xpi2.slow_b)={vdd/2}
.ic v(xafe.xpi2.slow_c)={vdd/2}
.ic v(xafe.xpi2.slow_d)={vdd/2}
.ic v(xafe.xpi3.slow_a)={vdd/2}
.ic v(xafe.xpi3.slow_b)={vdd/2}
.ic v(xafe.xpi3.slow_c)={vdd/2}
.ic v(xafe.xpi3.slow_d)={vdd/2}

.control
save v(padp) v(padn) v(ck1) v(xafe.cp) v(xafe.cn) v(xafe.ph0) v(xafe.ph1) v(xafe.ph2) v(xafe.ph3)
+ v(clk2g) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(tog0) v(tog1) v(tog2) v(tog3)
+ i(vctle) i(vbank) i(vlatch) i(vdemux) i(vclk) i(vpi)
run
set wr_singlescale
set wr_vecnames
wrdata lane.dat v(padp) v(padn) v(ck1) v(xafe.cp) v(xafe.cn) v(xafe.ph0) v(xafe.ph1) v(xafe.ph2) v(xafe.ph3)
+ v(clk2g) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(tog0) v(tog1) v(tog2) v(tog3)
+ i(vctle) i(vbank) i(vlatch) i(vdemux) i(vclk) i(vpi)
echo deck_finished
.endc
.end
