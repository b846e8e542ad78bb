Kick of one bank onto the next bank's window
* supplies
vdd vdd 0 {vdd}
vcode code 0 0
vcodeb codeb 0 {vdd}
vctlehi ctlehi 0 {vdd}

* outer symbol into the CTLE at code 7, 0.55 V common mode, about 150 mV at the slicers
vtxp inp 0 {0.55+outer/2}
vtxn inn 0 {0.55-outer/2}
xctle inp inn cp cn ctlehi ctlehi ctlehi code vdd 0 ctle

* four 4 GHz phases behind 100 ohm with 10 ps edges, each through its own buffer
* Only bank 0 carries trims, because the other banks' outputs are the same in both runs.
vph0 ph0_src 0 pulse(0 {vdd} 0.0p 10p 10p 115p 250p)
rph0 ph0_src ph0_in 100
xbuf0 ph0_in ph0 vdd 0 clk_buf
vph1 ph1_src 0 pulse(0 {vdd} 62.5p 10p 10p 115p 250p)
rph1 ph1_src ph1_in 100
xbuf1 ph1_in ph1 vdd 0 clk_buf
vph2 ph2_src 0 pulse(0 {vdd} 125.0p 10p 10p 115p 250p)
rph2 ph2_src ph2_in 100
xbuf2 ph2_in ph2 vdd 0 clk_buf
vph3 ph3_src 0 pulse(0 {vdd} 187.5p 10p 10p 115p 250p)
rph3 ph3_src ph3_in 100
xbuf3 ph3_in ph3 vdd 0 clk_buf

* bank 0 has its own buffers, so its clocks can be held off
vown0 own0_src 0 pulse(0 {vdd*bank0} 0p 10p 10p 115p 250p)
rown0 own0_src own0_in 100
xownbuf0 own0_in own0 vdd 0 clk_buf
vown1 own1_src 0 pulse(0 {vdd*bank0} 62.5p 10p 10p 115p 250p)
rown1 own1_src own1_in 100
xownbuf1 own1_in own1 vdd 0 clk_buf

* bank 0, three slicers with their trims at code 0
xslo0 cp cn own0 own1 lo0p lo0n vdd 0 slicer
xtlo0 code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb own0 own1 lo0p lo0n vdd 0 trim_dac
xllo0 lo0n lo0p qlo0 vdd 0 sr_latch
cqlo0 qlo0 0 {1f*cspread}
xsmid0 cp cn own0 own1 mid0p mid0n vdd 0 slicer
xtmid0 code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb own0 own1 mid0p mid0n vdd 0 trim_dac
xlmid0 mid0n mid0p qmid0 vdd 0 sr_latch
cqmid0 qmid0 0 {1f*cspread}
xshi0 cp cn own0 own1 hi0p hi0n vdd 0 slicer
xthi0 code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb own0 own1 hi0p hi0n vdd 0 trim_dac
xlhi0 hi0n hi0p qhi0 vdd 0 sr_latch
cqhi0 qhi0 0 {1f*cspread}

* bank 1, three slicers and latches
xslo1 cp cn ph1 ph2 lo1p lo1n vdd 0 slicer
xllo1 lo1n lo1p qlo1 vdd 0 sr_latch
cqlo1 qlo1 0 {1f*cspread}
xsmid1 cp cn ph1 ph2 mid1p mid1n vdd 0 slicer
xlmid1 mid1n mid1p qmid1 vdd 0 sr_latch
cqmid1 qmid1 0 {1f*cspread}
xshi1 cp cn ph1 ph2 hi1p hi1n vdd 0 slicer
xlhi1 hi1n hi1p qhi1 vdd 0 sr_latch
cqhi1 qhi1 0 {1f*cspread}

* bank 2, three slicers and latches
xslo2 cp cn ph2 ph3 lo2p lo2n vdd 0 slicer
xllo2 lo2n lo2p qlo2 vdd 0 sr_latch
cqlo2 qlo2 0 {1f*cspread}
xsmid2 cp cn ph2 ph3 mid2p mid2n vdd 0 slicer
xlmid2 mid2n mid2p qmid2 vdd 0 sr_latch
cqmid2 qmid2 0 {1f*cspread}
xshi2 cp cn ph2 ph3 hi2p hi2n vdd 0 slicer
xlhi2 hi2n hi2p qhi2 vdd 0 sr_latch
cqhi2 qhi2 0 {1f*cspread}

* bank 3, three slicers and latches
xslo3 cp cn ph3 ph0 lo3p lo3n vdd 0 slicer
xllo3 lo3n lo3p qlo3 vdd 0 sr_latch
cqlo3 qlo3 0 {1f*cspread}
xsmid3 cp cn ph3 ph0 mid3p mid3n vdd 0 slicer
xlmid3 mid3n mid3p qmid3 vdd 0 sr_latch
cqmid3 qmid3 0 {1f*cspread}
xshi3 cp cn ph3 ph0 hi3p hi3n vdd 0 slicer
xlhi3 hi3n hi3p qhi3 vdd 0 sr_latch
cqhi3 qhi3 0 {1f*cspread}

.param outer=0.3 bank0=1

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1

* bank 0 clocked, then held off
alterparam bank0 = 1
reset
tran 1p 210p
wrdata kick_on.dat v(cp) v(cn) v(ph1) v(ph2) v(qlo0) v(qmid0) v(qhi0)
destroy all
alterparam bank0 = 0
reset
tran 1p 210p
wrdata kick_off.dat v(cp) v(cn) v(ph1) v(ph2) v(qlo0) v(qmid0) v(qhi0)
meas tran supply find v(vdd) at=1p
destroy all
echo deck_finished
.endc
.end
