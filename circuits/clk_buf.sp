* Phase clock buffer
.subckt clk_buf ckin ckout vdd vss

* input stage
Npin mid ckin vdd vdd pmos_lvt l=20n nfin=5     $ a low threshold lengthens the high time most where the interpolator's edges are slowest, at the slow corners
Nnin mid ckin vss vss nmos_lvt l=20n nfin=6     $ fanout 6 into the output stage

* output stage
* The load is mostly nmos clock gates (trim switches and slicer tails), whose
* channel charge loads the falling edge more, so the nmos is the wider device.
Npout ckout mid vdd vdd pmos_lvt l=20n nfin=24  $ about 17 to 23 fF of slicer, trim and demux clock gates
Nnout ckout mid vss vss nmos_lvt l=20n nfin=45  $ takes back at every corner what Npin adds at tt, so the duty after the interpolator centres on 50 %

Cw_mid mid vss {0.15f*wire}
Cw_ckout ckout vss {0.15f*wire}
.ends clk_buf
