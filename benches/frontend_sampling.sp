Frontend sampling: pad_term and CTLE into twelve clocked slicers, constant input

* supplies
Vdd vdd 0 {vdd}
Vddctle vddctle 0 {vdd}

* transmitter at a constant level, 50 ohm per side at 0.55 V common mode
Vtxp txp 0 {0.55 + level/2}
Vtxn txn 0 {0.55 - level/2}
Rtxp txp padp 50
Rtxn txn padn 50

* front end
Xpad padp padn inp inn vdd 0 pad_term
Xctle inp inn outp outn code0 code1 code2 cal vddctle 0 ctle
Vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2 0 {vdd*floor(code/4)}
Vcal cal 0 0

* bench phases through 100 ohm and the clock buffers
Vph0 ph0_src 0 PULSE(0 {vdd} 0 10p 10p 115p 250p)
Vph1 ph1_src 0 PULSE(0 {vdd} 62.5p 10p 10p 115p 250p)
Vph2 ph2_src 0 PULSE(0 {vdd} 125p 10p 10p 115p 250p)
Vph3 ph3_src 0 PULSE({vdd} 0 62.5p 10p 10p 115p 250p)
Rph0 ph0_src ck0 100
Rph1 ph1_src ck1 100
Rph2 ph2_src ck2 100
Rph3 ph3_src ck3 100
Xck0 ck0 ph0 vdd 0 clk_buf
Xck1 ck1 ph1 vdd 0 clk_buf
Xck2 ck2 ph2 vdd 0 clk_buf
Xck3 ck3 ph3 vdd 0 clk_buf

* twelve slicers, bank k on phases k and k+1
Xs0lo outp outn ph0 ph1 s0lop s0lon vdd 0 slicer
Xs0mid outp outn ph0 ph1 s0midp s0midn vdd 0 slicer
Xs0hi outp outn ph0 ph1 s0hip s0hin vdd 0 slicer
Xs1lo outp outn ph1 ph2 s1lop s1lon vdd 0 slicer
Xs1mid outp outn ph1 ph2 s1midp s1midn vdd 0 slicer
Xs1hi outp outn ph1 ph2 s1hip s1hin vdd 0 slicer
Xs2lo outp outn ph2 ph3 s2lop s2lon vdd 0 slicer
Xs2mid outp outn ph2 ph3 s2midp s2midn vdd 0 slicer
Xs2hi outp outn ph2 ph3 s2hip s2hin vdd 0 slicer
Xs3lo outp outn ph3 ph0 s3lop s3lon vdd 0 slicer
Xs3mid outp outn ph3 ph0 s3midp s3midn vdd 0 slicer
Xs3hi outp outn ph3 ph0 s3hip s3hin vdd 0 slicer

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1

* Two periods from the operating point at t = 0, where no bank evaluates. The
* second period is measured, after every node has seen a full clock cycle.
tran 0.5p 560p 0 1p
wrdata sampling.dat v(outp) v(outn) v(ph0) v(ph1) v(ph2) v(ph3) v(padp) v(padn)
echo deck_finished
.endc
.end
