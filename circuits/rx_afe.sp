* Receiver front end and slicer banks
.subckt rx_afe padp padn ck0 ck1 ck2 ck3 ctle0 ctle1 ctle2 cal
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
+ vdd_ctle vdd_bank vdd_latch vdd_demux vdd_clk vdd_pi vss
+ params: mismatch_b0lo=0 mismatch_b0mid=0 mismatch_b0hi=0 mismatch_b1lo=0 mismatch_b1mid=0 mismatch_b1hi=0 mismatch_b2lo=0 mismatch_b2mid=0 mismatch_b2hi=0 mismatch_b3lo=0 mismatch_b3mid=0 mismatch_b3hi=0

* pads and CTLE
xpad padp padn inp inn vdd_ctle vss pad_term
xctle inp inn cp cn ctle0 ctle1 ctle2 cal vdd_ctle vss ctle

* phase interpolators, instance k taking the pins from ck_k on
xpi0 ck0 ck1 ck2 ck3 pi_q1 pi_q0 pi_w3 pi_w2 pi_w1 pi_w0 pi0 vdd_pi vss phase_interp
xpi1 ck1 ck2 ck3 ck0 pi_q1 pi_q0 pi_w3 pi_w2 pi_w1 pi_w0 pi1 vdd_pi vss phase_interp
xpi2 ck2 ck3 ck0 ck1 pi_q1 pi_q0 pi_w3 pi_w2 pi_w1 pi_w0 pi2 vdd_pi vss phase_interp
xpi3 ck3 ck0 ck1 ck2 pi_q1 pi_q0 pi_w3 pi_w2 pi_w1 pi_w0 pi3 vdd_pi vss phase_interp

* phase buffers
xck0 pi0 ph0 vdd_clk vss clk_buf
xck1 pi1 ph1 vdd_clk vss clk_buf
xck2 pi2 ph2 vdd_clk vss clk_buf
xck3 pi3 ph3 vdd_clk vss clk_buf

* phase monitors for clock_lost, on the demux supply
xtog0 ph0 tog0 vdd_demux vss clk_toggle
xtog1 ph1 tog1 vdd_demux vss clk_toggle
xtog2 ph2 tog2 vdd_demux vss clk_toggle
xtog3 ph3 tog3 vdd_demux vss clk_toggle

* banks: bank k evaluates while phase k and phase k+1 are both high
xbank0 cp cn ph0 ph1
+ b0lo0 b0lo1 b0lo2 b0lo3 b0lo4 b0lo5 b0lo6 b0lo7
+ b0lob0 b0lob1 b0lob2 b0lob3 b0lob4 b0lob5 b0lob6 b0lob7
+ b0mid0 b0mid1 b0mid2 b0mid3 b0mid4 b0mid5 b0mid6 b0mid7
+ b0midb0 b0midb1 b0midb2 b0midb3 b0midb4 b0midb5 b0midb6 b0midb7
+ b0hi0 b0hi1 b0hi2 b0hi3 b0hi4 b0hi5 b0hi6 b0hi7
+ b0hib0 b0hib1 b0hib2 b0hib3 b0hib4 b0hib5 b0hib6 b0hib7
+ msb0 lsb0 vdd_bank vdd_latch vss slicer_bank
+ mismatch_lo={mismatch_b0lo} mismatch_mid={mismatch_b0mid} mismatch_hi={mismatch_b0hi}
xbank1 cp cn ph1 ph2
+ b1lo0 b1lo1 b1lo2 b1lo3 b1lo4 b1lo5 b1lo6 b1lo7
+ b1lob0 b1lob1 b1lob2 b1lob3 b1lob4 b1lob5 b1lob6 b1lob7
+ b1mid0 b1mid1 b1mid2 b1mid3 b1mid4 b1mid5 b1mid6 b1mid7
+ b1midb0 b1midb1 b1midb2 b1midb3 b1midb4 b1midb5 b1midb6 b1midb7
+ b1hi0 b1hi1 b1hi2 b1hi3 b1hi4 b1hi5 b1hi6 b1hi7
+ b1hib0 b1hib1 b1hib2 b1hib3 b1hib4 b1hib5 b1hib6 b1hib7
+ msb1 lsb1 vdd_bank vdd_latch vss slicer_bank
+ mismatch_lo={mismatch_b1lo} mismatch_mid={mismatch_b1mid} mismatch_hi={mismatch_b1hi}
xbank2 cp cn ph2 ph3
+ b2lo0 b2lo1 b2lo2 b2lo3 b2lo4 b2lo5 b2lo6 b2lo7
+ b2lob0 b2lob1 b2lob2 b2lob3 b2lob4 b2lob5 b2lob6 b2lob7
+ b2mid0 b2mid1 b2mid2 b2mid3 b2mid4 b2mid5 b2mid6 b2mid7
+ b2midb0 b2midb1 b2midb2 b2midb3 b2midb4 b2midb5 b2midb6 b2midb7
+ b2hi0 b2hi1 b2hi2 b2hi3 b2hi4 b2hi5 b2hi6 b2hi7
+ b2hib0 b2hib1 b2hib2 b2hib3 b2hib4 b2hib5 b2hib6 b2hib7
+ msb2 lsb2 vdd_bank vdd_latch vss slicer_bank
+ mismatch_lo={mismatch_b2lo} mismatch_mid={mismatch_b2mid} mismatch_hi={mismatch_b2hi}
xbank3 cp cn ph3 ph0
+ b3lo0 b3lo1 b3lo2 b3lo3 b3lo4 b3lo5 b3lo6 b3lo7
+ b3lob0 b3lob1 b3lob2 b3lob3 b3lob4 b3lob5 b3lob6 b3lob7
+ b3mid0 b3mid1 b3mid2 b3mid3 b3mid4 b3mid5 b3mid6 b3mid7
+ b3midb0 b3midb1 b3midb2 b3midb3 b3midb4 b3midb5 b3midb6 b3midb7
+ b3hi0 b3hi1 b3hi2 b3hi3 b3hi4 b3hi5 b3hi6 b3hi7
+ b3hib0 b3hib1 b3hib2 b3hib3 b3hib4 b3hib5 b3hib6 b3hib7
+ msb3 lsb3 vdd_bank vdd_latch vss slicer_bank
+ mismatch_lo={mismatch_b3lo} mismatch_mid={mismatch_b3mid} mismatch_hi={mismatch_b3hi}

* retiming to clk2g
xdemux msb0 lsb0 msb1 lsb1 msb2 lsb2 msb3 lsb3 ph0 ph1 ph2 ph3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clk2g vdd_demux vss demux2
.ends rx_afe
