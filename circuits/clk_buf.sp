* Phase clock buffer
.subckt clk_buf ckin ckout vdd vss

* input stage
Npin mid ckin vdd vdd pmos_lvt l=20n nfin=4     $ fanout 3 into the output stage
Nnin mid ckin vss vss nmos_lvt l=20n nfin=4     $ equal fins, pmos_lvt matches nmos_lvt within 10 %

* output stage
Npout ckout mid vdd vdd pmos_lvt l=20n nfin=12  $ about 8 fF of slicer, trim and demux clock gates
Nnout ckout mid vss vss nmos_lvt l=20n nfin=12  $ equal fins keep the duty near 50 % at every corner

Cw_mid mid vss {0.15f*wire}
Cw_ckout ckout vss {0.15f*wire}
.ends clk_buf
