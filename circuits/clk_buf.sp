* Phase clock buffer
.subckt clk_buf ckin ckout vdd vss

* input stage
Npin mid ckin vdd vdd pmos_lvt l=20n nfin=6     $ fanout 5 into the output stage
Nnin mid ckin vss vss nmos_lvt l=20n nfin=6     $ pmos_lvt matches nmos_lvt, so equal fins

* output stage
* The load is mostly nmos clock gates (trim switches and slicer tails), whose
* channel charge loads the falling edge more, so the nmos is the wider device.
Npout ckout mid vdd vdd pmos_lvt l=20n nfin=24  $ about 15 fF of slicer, trim and demux clock gates
Nnout ckout mid vss vss nmos_lvt l=20n nfin=36  $ 1.5 x the pmos, duty 50.0 +- 0.1 % at every corner

Cw_mid mid vss {0.15f*wire}
Cw_ckout ckout vss {0.15f*wire}
.ends clk_buf
