* Two-to-one demultiplexer
.subckt demux2 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clk2g vdd vss

* divide ck0 by two
* A local ck0 inverse keeps the divider a true master-slave pair even while
* every phase sits low at the operating point.
Npck0 ck0_n ck0 vdd vdd pmos_lvt l=20n nfin=1             $ local inverse for the divider only
Nnck0 ck0_n ck0 vss vss nmos_lvt l=20n nfin=1
Npdivma divm_pd half0_n vdd vdd pmos_lvt l=20n nfin=1     $ drives one inverter
Npdivmb half0_m ck0 divm_pd vdd pmos_lvt l=20n nfin=1
Nndivmb half0_m ck0_n divm_nd vss nmos_lvt l=20n nfin=1
Nndivma divm_nd half0_n vss vss nmos_lvt l=20n nfin=1
Npdivsa divs_pd half0_m vdd vdd pmos_lvt l=20n nfin=1
Npdivsb half0_q ck0_n divs_pd vdd pmos_lvt l=20n nfin=1
Nndivsb half0_q ck0 divs_nd vss nmos_lvt l=20n nfin=1
Nndivsa divs_nd half0_m vss vss nmos_lvt l=20n nfin=1
* Weak pull-downs give the opaque divider node a defined level at the operating
* point, so the transient starts with half0 low instead of metastable. They
* move a held node by under 20 mV in 125 ps.
Rstart_m half0_m vss {5meg*rspread}
Rstart_q half0_q vss {5meg*rspread}
Nph0n half0_n half0_q vdd vdd pmos_lvt l=20n nfin=2       $ static copy of the held flop output
Nnh0n half0_n half0_q vss vss nmos_lvt l=20n nfin=2
Nph0 half0 half0_n vdd vdd pmos_lvt l=20n nfin=2          $ four latch enables and the next flop
Nnh0 half0 half0_n vss vss nmos_lvt l=20n nfin=2

* retime the half-rate clock through ck1, ck2 and ck3
* Each flop uses the phase two steps away as its inverse clock.
Npr1ma r1m_pd half0 vdd vdd pmos_lvt l=20n nfin=1         $ master, open while ck1 is low
Npr1mb half1_m ck1 r1m_pd vdd pmos_lvt l=20n nfin=1
Nnr1mb half1_m ck3 r1m_nd vss nmos_lvt l=20n nfin=1
Nnr1ma r1m_nd half0 vss vss nmos_lvt l=20n nfin=1
Npr1sa r1s_pd half1_m vdd vdd pmos_lvt l=20n nfin=1       $ slave, open while ck1 is high
Npr1sb half1_q ck3 r1s_pd vdd pmos_lvt l=20n nfin=1
Nnr1sb half1_q ck1 r1s_nd vss nmos_lvt l=20n nfin=1
Nnr1sa r1s_nd half1_m vss vss nmos_lvt l=20n nfin=1
Nph1n half1_n half1_q vdd vdd pmos_lvt l=20n nfin=2       $ static copy of the held flop output
Nnh1n half1_n half1_q vss vss nmos_lvt l=20n nfin=2
Nph1 half1 half1_n vdd vdd pmos_lvt l=20n nfin=2          $ four latch enables and the next flop
Nnh1 half1 half1_n vss vss nmos_lvt l=20n nfin=2
Npr2ma r2m_pd half1 vdd vdd pmos_lvt l=20n nfin=1
Npr2mb half2_m ck2 r2m_pd vdd pmos_lvt l=20n nfin=1
Nnr2mb half2_m ck0 r2m_nd vss nmos_lvt l=20n nfin=1
Nnr2ma r2m_nd half1 vss vss nmos_lvt l=20n nfin=1
Npr2sa r2s_pd half2_m vdd vdd pmos_lvt l=20n nfin=1
Npr2sb half2_q ck0 r2s_pd vdd pmos_lvt l=20n nfin=1
Nnr2sb half2_q ck2 r2s_nd vss nmos_lvt l=20n nfin=1
Nnr2sa r2s_nd half2_m vss vss nmos_lvt l=20n nfin=1
Nph2n half2_n half2_q vdd vdd pmos_lvt l=20n nfin=2       $ static copy of the held flop output
Nnh2n half2_n half2_q vss vss nmos_lvt l=20n nfin=2
Nph2 half2 half2_n vdd vdd pmos_lvt l=20n nfin=2          $ four latch enables and the next flop
Nnh2 half2 half2_n vss vss nmos_lvt l=20n nfin=2
Npr3ma r3m_pd half2 vdd vdd pmos_lvt l=20n nfin=1
Npr3mb half3_m ck3 r3m_pd vdd pmos_lvt l=20n nfin=1
Nnr3mb half3_m ck1 r3m_nd vss nmos_lvt l=20n nfin=1
Nnr3ma r3m_nd half2 vss vss nmos_lvt l=20n nfin=1
Npr3sa r3s_pd half3_m vdd vdd pmos_lvt l=20n nfin=1
Npr3sb half3_q ck1 r3s_pd vdd pmos_lvt l=20n nfin=1
Nnr3sb half3_q ck3 r3s_nd vss nmos_lvt l=20n nfin=1
Nnr3sa r3s_nd half3_m vss vss nmos_lvt l=20n nfin=1
Nph3n half3_n half3_q vdd vdd pmos_lvt l=20n nfin=2       $ static copy of the held flop output
Nnh3n half3_n half3_q vss vss nmos_lvt l=20n nfin=2
Nph3 half3 half3_n vdd vdd pmos_lvt l=20n nfin=2          $ four latch enables and the next flop
Nnh3 half3 half3_n vss vss nmos_lvt l=20n nfin=2

* gated clocks for the hold and launch latches
* park is ck3 high with half2 low, launch is ck3 high with half2 high. The
* park gate takes ck1 (a NOR) and the launch gate ck3 (a NAND) to balance the
* phase loads.
Nppark1 park_x ck1 vdd vdd pmos_lvt l=20n nfin=4          $ two in series
Nppark2 park half2 park_x vdd pmos_lvt l=20n nfin=4
Nnpark1 park ck1 vss vss nmos_lvt l=20n nfin=2            $ eight latch gates and one inverter
Nnpark2 park half2 vss vss nmos_lvt l=20n nfin=2
Nppark park_n park vdd vdd pmos_lvt l=20n nfin=2          $ eight latch gates
Nnpark park_n park vss vss nmos_lvt l=20n nfin=2
Nplaunch1 launch_n ck3 vdd vdd pmos_lvt l=20n nfin=3      $ sixteen latch gates and one inverter
Nplaunch2 launch_n half2 vdd vdd pmos_lvt l=20n nfin=3
Nnlaunch1 launch_n ck3 launch_x vss nmos_lvt l=20n nfin=3 $ two in series
Nnlaunch2 launch_x half2 vss vss nmos_lvt l=20n nfin=3
Nplaunch launch launch_n vdd vdd pmos_lvt l=20n nfin=4    $ sixteen latch gates
Nnlaunch launch launch_n vss vss nmos_lvt l=20n nfin=4

* sample every bank at the rise of its own phase
* The first latch of bank k is open while ck(k+2) is high and its half-rate
* enable is set, so it closes at the rise of ck(k), the centre of the bank's
* valid data. Every enable changes at the rise of ck(k+1) while its latch is
* shut, so bank 3 takes the divider output itself, inverted.
Npf0a f0_p1 d0 vdd vdd pmos_lvt l=20n nfin=1              $ first period of bank 0
Npf0b f0_p2 half1_n f0_p1 vdd pmos_lvt l=20n nfin=1
Npf0c first0_n ck0 f0_p2 vdd pmos_lvt l=20n nfin=1
Nnf0c first0_n ck2 f0_n2 vss nmos_lvt l=20n nfin=1
Nnf0b f0_n2 half1 f0_n1 vss nmos_lvt l=20n nfin=1
Nnf0a f0_n1 d0 vss vss nmos_lvt l=20n nfin=1
Nps0a s0_p1 d0 vdd vdd pmos_lvt l=20n nfin=1              $ second period of bank 0
Nps0b s0_p2 half1 s0_p1 vdd pmos_lvt l=20n nfin=1
Nps0c second0_n ck0 s0_p2 vdd pmos_lvt l=20n nfin=1
Nns0c second0_n ck2 s0_n2 vss nmos_lvt l=20n nfin=1
Nns0b s0_n2 half1_n s0_n1 vss nmos_lvt l=20n nfin=1
Nns0a s0_n1 d0 vss vss nmos_lvt l=20n nfin=1
Npf1a f1_p1 d1 vdd vdd pmos_lvt l=20n nfin=1
Npf1b f1_p2 half1_n f1_p1 vdd pmos_lvt l=20n nfin=1
Npf1c first1_n ck0 f1_p2 vdd pmos_lvt l=20n nfin=1
Nnf1c first1_n ck2 f1_n2 vss nmos_lvt l=20n nfin=1
Nnf1b f1_n2 half1 f1_n1 vss nmos_lvt l=20n nfin=1
Nnf1a f1_n1 d1 vss vss nmos_lvt l=20n nfin=1
Nps1a s1_p1 d1 vdd vdd pmos_lvt l=20n nfin=1
Nps1b s1_p2 half1 s1_p1 vdd pmos_lvt l=20n nfin=1
Nps1c second1_n ck0 s1_p2 vdd pmos_lvt l=20n nfin=1
Nns1c second1_n ck2 s1_n2 vss nmos_lvt l=20n nfin=1
Nns1b s1_n2 half1_n s1_n1 vss nmos_lvt l=20n nfin=1
Nns1a s1_n1 d1 vss vss nmos_lvt l=20n nfin=1
Npf2a f2_p1 d2 vdd vdd pmos_lvt l=20n nfin=1              $ first period of bank 1
Npf2b f2_p2 half2_n f2_p1 vdd pmos_lvt l=20n nfin=1
Npf2c first2_n ck1 f2_p2 vdd pmos_lvt l=20n nfin=1
Nnf2c first2_n ck3 f2_n2 vss nmos_lvt l=20n nfin=1
Nnf2b f2_n2 half2 f2_n1 vss nmos_lvt l=20n nfin=1
Nnf2a f2_n1 d2 vss vss nmos_lvt l=20n nfin=1
Nps2a s2_p1 d2 vdd vdd pmos_lvt l=20n nfin=1              $ second period of bank 1
Nps2b s2_p2 half2 s2_p1 vdd pmos_lvt l=20n nfin=1
Nps2c second2_n ck1 s2_p2 vdd pmos_lvt l=20n nfin=1
Nns2c second2_n ck3 s2_n2 vss nmos_lvt l=20n nfin=1
Nns2b s2_n2 half2_n s2_n1 vss nmos_lvt l=20n nfin=1
Nns2a s2_n1 d2 vss vss nmos_lvt l=20n nfin=1
Npf3a f3_p1 d3 vdd vdd pmos_lvt l=20n nfin=1
Npf3b f3_p2 half2_n f3_p1 vdd pmos_lvt l=20n nfin=1
Npf3c first3_n ck1 f3_p2 vdd pmos_lvt l=20n nfin=1
Nnf3c first3_n ck3 f3_n2 vss nmos_lvt l=20n nfin=1
Nnf3b f3_n2 half2 f3_n1 vss nmos_lvt l=20n nfin=1
Nnf3a f3_n1 d3 vss vss nmos_lvt l=20n nfin=1
Nps3a s3_p1 d3 vdd vdd pmos_lvt l=20n nfin=1
Nps3b s3_p2 half2 s3_p1 vdd pmos_lvt l=20n nfin=1
Nps3c second3_n ck1 s3_p2 vdd pmos_lvt l=20n nfin=1
Nns3c second3_n ck3 s3_n2 vss nmos_lvt l=20n nfin=1
Nns3b s3_n2 half2_n s3_n1 vss nmos_lvt l=20n nfin=1
Nns3a s3_n1 d3 vss vss nmos_lvt l=20n nfin=1
Npf4a f4_p1 d4 vdd vdd pmos_lvt l=20n nfin=1              $ first period of bank 2
Npf4b f4_p2 half3_n f4_p1 vdd pmos_lvt l=20n nfin=1
Npf4c first4_n ck2 f4_p2 vdd pmos_lvt l=20n nfin=1
Nnf4c first4_n ck0 f4_n2 vss nmos_lvt l=20n nfin=1
Nnf4b f4_n2 half3 f4_n1 vss nmos_lvt l=20n nfin=1
Nnf4a f4_n1 d4 vss vss nmos_lvt l=20n nfin=1
Nps4a s4_p1 d4 vdd vdd pmos_lvt l=20n nfin=1              $ second period of bank 2
Nps4b s4_p2 half3 s4_p1 vdd pmos_lvt l=20n nfin=1
Nps4c second4_n ck2 s4_p2 vdd pmos_lvt l=20n nfin=1
Nns4c second4_n ck0 s4_n2 vss nmos_lvt l=20n nfin=1
Nns4b s4_n2 half3_n s4_n1 vss nmos_lvt l=20n nfin=1
Nns4a s4_n1 d4 vss vss nmos_lvt l=20n nfin=1
Npf5a f5_p1 d5 vdd vdd pmos_lvt l=20n nfin=1
Npf5b f5_p2 half3_n f5_p1 vdd pmos_lvt l=20n nfin=1
Npf5c first5_n ck2 f5_p2 vdd pmos_lvt l=20n nfin=1
Nnf5c first5_n ck0 f5_n2 vss nmos_lvt l=20n nfin=1
Nnf5b f5_n2 half3 f5_n1 vss nmos_lvt l=20n nfin=1
Nnf5a f5_n1 d5 vss vss nmos_lvt l=20n nfin=1
Nps5a s5_p1 d5 vdd vdd pmos_lvt l=20n nfin=1
Nps5b s5_p2 half3 s5_p1 vdd pmos_lvt l=20n nfin=1
Nps5c second5_n ck2 s5_p2 vdd pmos_lvt l=20n nfin=1
Nns5c second5_n ck0 s5_n2 vss nmos_lvt l=20n nfin=1
Nns5b s5_n2 half3_n s5_n1 vss nmos_lvt l=20n nfin=1
Nns5a s5_n1 d5 vss vss nmos_lvt l=20n nfin=1
Npf6a f6_p1 d6 vdd vdd pmos_lvt l=20n nfin=1              $ first period of bank 3
Npf6b f6_p2 half0 f6_p1 vdd pmos_lvt l=20n nfin=1
Npf6c first6_n ck3 f6_p2 vdd pmos_lvt l=20n nfin=1
Nnf6c first6_n ck1 f6_n2 vss nmos_lvt l=20n nfin=1
Nnf6b f6_n2 half0_n f6_n1 vss nmos_lvt l=20n nfin=1
Nnf6a f6_n1 d6 vss vss nmos_lvt l=20n nfin=1
Nps6a s6_p1 d6 vdd vdd pmos_lvt l=20n nfin=1              $ second period of bank 3
Nps6b s6_p2 half0_n s6_p1 vdd pmos_lvt l=20n nfin=1
Nps6c second6_n ck3 s6_p2 vdd pmos_lvt l=20n nfin=1
Nns6c second6_n ck1 s6_n2 vss nmos_lvt l=20n nfin=1
Nns6b s6_n2 half0 s6_n1 vss nmos_lvt l=20n nfin=1
Nns6a s6_n1 d6 vss vss nmos_lvt l=20n nfin=1
Npf7a f7_p1 d7 vdd vdd pmos_lvt l=20n nfin=1
Npf7b f7_p2 half0 f7_p1 vdd pmos_lvt l=20n nfin=1
Npf7c first7_n ck3 f7_p2 vdd pmos_lvt l=20n nfin=1
Nnf7c first7_n ck1 f7_n2 vss nmos_lvt l=20n nfin=1
Nnf7b f7_n2 half0_n f7_n1 vss nmos_lvt l=20n nfin=1
Nnf7a f7_n1 d7 vss vss nmos_lvt l=20n nfin=1
Nps7a s7_p1 d7 vdd vdd pmos_lvt l=20n nfin=1
Nps7b s7_p2 half0_n s7_p1 vdd pmos_lvt l=20n nfin=1
Nps7c second7_n ck3 s7_p2 vdd pmos_lvt l=20n nfin=1
Nns7c second7_n ck1 s7_n2 vss nmos_lvt l=20n nfin=1
Nns7b s7_n2 half0 s7_n1 vss nmos_lvt l=20n nfin=1
Nns7a s7_n1 d7 vss vss nmos_lvt l=20n nfin=1

* hold the first period until launch
Nph0a h0_pd first0_n vdd vdd pmos_lvt l=20n nfin=1        $ open while ck3 is high in the first period
Nph0b first0 park_n h0_pd vdd pmos_lvt l=20n nfin=1
Nnh0b first0 park h0_nd vss nmos_lvt l=20n nfin=1
Nnh0a h0_nd first0_n vss vss nmos_lvt l=20n nfin=1
Nph1a h1_pd first1_n vdd vdd pmos_lvt l=20n nfin=1
Nph1b first1 park_n h1_pd vdd pmos_lvt l=20n nfin=1
Nnh1b first1 park h1_nd vss nmos_lvt l=20n nfin=1
Nnh1a h1_nd first1_n vss vss nmos_lvt l=20n nfin=1
Nph2a h2_pd first2_n vdd vdd pmos_lvt l=20n nfin=1
Nph2b first2 park_n h2_pd vdd pmos_lvt l=20n nfin=1
Nnh2b first2 park h2_nd vss nmos_lvt l=20n nfin=1
Nnh2a h2_nd first2_n vss vss nmos_lvt l=20n nfin=1
Nph3a h3_pd first3_n vdd vdd pmos_lvt l=20n nfin=1
Nph3b first3 park_n h3_pd vdd pmos_lvt l=20n nfin=1
Nnh3b first3 park h3_nd vss nmos_lvt l=20n nfin=1
Nnh3a h3_nd first3_n vss vss nmos_lvt l=20n nfin=1
Nph4a h4_pd first4_n vdd vdd pmos_lvt l=20n nfin=1
Nph4b first4 park_n h4_pd vdd pmos_lvt l=20n nfin=1
Nnh4b first4 park h4_nd vss nmos_lvt l=20n nfin=1
Nnh4a h4_nd first4_n vss vss nmos_lvt l=20n nfin=1
Nph5a h5_pd first5_n vdd vdd pmos_lvt l=20n nfin=1
Nph5b first5 park_n h5_pd vdd pmos_lvt l=20n nfin=1
Nnh5b first5 park h5_nd vss nmos_lvt l=20n nfin=1
Nnh5a h5_nd first5_n vss vss nmos_lvt l=20n nfin=1
Nph6a h6_pd first6_n vdd vdd pmos_lvt l=20n nfin=1
Nph6b first6 park_n h6_pd vdd pmos_lvt l=20n nfin=1
Nnh6b first6 park h6_nd vss nmos_lvt l=20n nfin=1
Nnh6a h6_nd first6_n vss vss nmos_lvt l=20n nfin=1
Nph7a h7_pd first7_n vdd vdd pmos_lvt l=20n nfin=1
Nph7b first7 park_n h7_pd vdd pmos_lvt l=20n nfin=1
Nnh7b first7 park h7_nd vss nmos_lvt l=20n nfin=1
Nnh7a h7_nd first7_n vss vss nmos_lvt l=20n nfin=1
Npb0 second0 second0_n vdd vdd pmos_lvt l=20n nfin=1      $ restores polarity and isolates the held node
Nnb0 second0 second0_n vss vss nmos_lvt l=20n nfin=1
Npb1 second1 second1_n vdd vdd pmos_lvt l=20n nfin=1
Nnb1 second1 second1_n vss vss nmos_lvt l=20n nfin=1
Npb2 second2 second2_n vdd vdd pmos_lvt l=20n nfin=1
Nnb2 second2 second2_n vss vss nmos_lvt l=20n nfin=1
Npb3 second3 second3_n vdd vdd pmos_lvt l=20n nfin=1
Nnb3 second3 second3_n vss vss nmos_lvt l=20n nfin=1
Npb4 second4 second4_n vdd vdd pmos_lvt l=20n nfin=1
Nnb4 second4 second4_n vss vss nmos_lvt l=20n nfin=1
Npb5 second5 second5_n vdd vdd pmos_lvt l=20n nfin=1
Nnb5 second5 second5_n vss vss nmos_lvt l=20n nfin=1
Npb6 second6 second6_n vdd vdd pmos_lvt l=20n nfin=1
Nnb6 second6 second6_n vss vss nmos_lvt l=20n nfin=1
Npb7 second7 second7_n vdd vdd pmos_lvt l=20n nfin=1
Nnb7 second7 second7_n vss vss nmos_lvt l=20n nfin=1

* launch all sixteen bits at the rise of ck3
Npo0a o0_pd first0 vdd vdd pmos_lvt l=20n nfin=1          $ open from the rise to the fall of ck3
Npo0b out0_n launch_n o0_pd vdd pmos_lvt l=20n nfin=1
Nno0b out0_n launch o0_nd vss nmos_lvt l=20n nfin=1
Nno0a o0_nd first0 vss vss nmos_lvt l=20n nfin=1
Npo1a o1_pd first1 vdd vdd pmos_lvt l=20n nfin=1
Npo1b out1_n launch_n o1_pd vdd pmos_lvt l=20n nfin=1
Nno1b out1_n launch o1_nd vss nmos_lvt l=20n nfin=1
Nno1a o1_nd first1 vss vss nmos_lvt l=20n nfin=1
Npo2a o2_pd first2 vdd vdd pmos_lvt l=20n nfin=1
Npo2b out2_n launch_n o2_pd vdd pmos_lvt l=20n nfin=1
Nno2b out2_n launch o2_nd vss nmos_lvt l=20n nfin=1
Nno2a o2_nd first2 vss vss nmos_lvt l=20n nfin=1
Npo3a o3_pd first3 vdd vdd pmos_lvt l=20n nfin=1
Npo3b out3_n launch_n o3_pd vdd pmos_lvt l=20n nfin=1
Nno3b out3_n launch o3_nd vss nmos_lvt l=20n nfin=1
Nno3a o3_nd first3 vss vss nmos_lvt l=20n nfin=1
Npo4a o4_pd first4 vdd vdd pmos_lvt l=20n nfin=1
Npo4b out4_n launch_n o4_pd vdd pmos_lvt l=20n nfin=1
Nno4b out4_n launch o4_nd vss nmos_lvt l=20n nfin=1
Nno4a o4_nd first4 vss vss nmos_lvt l=20n nfin=1
Npo5a o5_pd first5 vdd vdd pmos_lvt l=20n nfin=1
Npo5b out5_n launch_n o5_pd vdd pmos_lvt l=20n nfin=1
Nno5b out5_n launch o5_nd vss nmos_lvt l=20n nfin=1
Nno5a o5_nd first5 vss vss nmos_lvt l=20n nfin=1
Npo6a o6_pd first6 vdd vdd pmos_lvt l=20n nfin=1
Npo6b out6_n launch_n o6_pd vdd pmos_lvt l=20n nfin=1
Nno6b out6_n launch o6_nd vss nmos_lvt l=20n nfin=1
Nno6a o6_nd first6 vss vss nmos_lvt l=20n nfin=1
Npo7a o7_pd first7 vdd vdd pmos_lvt l=20n nfin=1
Npo7b out7_n launch_n o7_pd vdd pmos_lvt l=20n nfin=1
Nno7b out7_n launch o7_nd vss nmos_lvt l=20n nfin=1
Nno7a o7_nd first7 vss vss nmos_lvt l=20n nfin=1
Npo8a o8_pd second0 vdd vdd pmos_lvt l=20n nfin=1
Npo8b out8_n launch_n o8_pd vdd pmos_lvt l=20n nfin=1
Nno8b out8_n launch o8_nd vss nmos_lvt l=20n nfin=1
Nno8a o8_nd second0 vss vss nmos_lvt l=20n nfin=1
Npo9a o9_pd second1 vdd vdd pmos_lvt l=20n nfin=1
Npo9b out9_n launch_n o9_pd vdd pmos_lvt l=20n nfin=1
Nno9b out9_n launch o9_nd vss nmos_lvt l=20n nfin=1
Nno9a o9_nd second1 vss vss nmos_lvt l=20n nfin=1
Npo10a o10_pd second2 vdd vdd pmos_lvt l=20n nfin=1
Npo10b out10_n launch_n o10_pd vdd pmos_lvt l=20n nfin=1
Nno10b out10_n launch o10_nd vss nmos_lvt l=20n nfin=1
Nno10a o10_nd second2 vss vss nmos_lvt l=20n nfin=1
Npo11a o11_pd second3 vdd vdd pmos_lvt l=20n nfin=1
Npo11b out11_n launch_n o11_pd vdd pmos_lvt l=20n nfin=1
Nno11b out11_n launch o11_nd vss nmos_lvt l=20n nfin=1
Nno11a o11_nd second3 vss vss nmos_lvt l=20n nfin=1
Npo12a o12_pd second4 vdd vdd pmos_lvt l=20n nfin=1
Npo12b out12_n launch_n o12_pd vdd pmos_lvt l=20n nfin=1
Nno12b out12_n launch o12_nd vss nmos_lvt l=20n nfin=1
Nno12a o12_nd second4 vss vss nmos_lvt l=20n nfin=1
Npo13a o13_pd second5 vdd vdd pmos_lvt l=20n nfin=1
Npo13b out13_n launch_n o13_pd vdd pmos_lvt l=20n nfin=1
Nno13b out13_n launch o13_nd vss nmos_lvt l=20n nfin=1
Nno13a o13_nd second5 vss vss nmos_lvt l=20n nfin=1
Npo14a o14_pd second6 vdd vdd pmos_lvt l=20n nfin=1
Npo14b out14_n launch_n o14_pd vdd pmos_lvt l=20n nfin=1
Nno14b out14_n launch o14_nd vss nmos_lvt l=20n nfin=1
Nno14a o14_nd second6 vss vss nmos_lvt l=20n nfin=1
Npo15a o15_pd second7 vdd vdd pmos_lvt l=20n nfin=1
Npo15b out15_n launch_n o15_pd vdd pmos_lvt l=20n nfin=1
Nno15b out15_n launch o15_nd vss nmos_lvt l=20n nfin=1
Nno15a o15_nd second7 vss vss nmos_lvt l=20n nfin=1
Npd0 dout0 out0_n vdd vdd pmos_lvt l=20n nfin=2           $ static output into the logic
Nnd0 dout0 out0_n vss vss nmos_lvt l=20n nfin=2
Npd1 dout1 out1_n vdd vdd pmos_lvt l=20n nfin=2
Nnd1 dout1 out1_n vss vss nmos_lvt l=20n nfin=2
Npd2 dout2 out2_n vdd vdd pmos_lvt l=20n nfin=2
Nnd2 dout2 out2_n vss vss nmos_lvt l=20n nfin=2
Npd3 dout3 out3_n vdd vdd pmos_lvt l=20n nfin=2
Nnd3 dout3 out3_n vss vss nmos_lvt l=20n nfin=2
Npd4 dout4 out4_n vdd vdd pmos_lvt l=20n nfin=2
Nnd4 dout4 out4_n vss vss nmos_lvt l=20n nfin=2
Npd5 dout5 out5_n vdd vdd pmos_lvt l=20n nfin=2
Nnd5 dout5 out5_n vss vss nmos_lvt l=20n nfin=2
Npd6 dout6 out6_n vdd vdd pmos_lvt l=20n nfin=2
Nnd6 dout6 out6_n vss vss nmos_lvt l=20n nfin=2
Npd7 dout7 out7_n vdd vdd pmos_lvt l=20n nfin=2
Nnd7 dout7 out7_n vss vss nmos_lvt l=20n nfin=2
Npd8 dout8 out8_n vdd vdd pmos_lvt l=20n nfin=2
Nnd8 dout8 out8_n vss vss nmos_lvt l=20n nfin=2
Npd9 dout9 out9_n vdd vdd pmos_lvt l=20n nfin=2
Nnd9 dout9 out9_n vss vss nmos_lvt l=20n nfin=2
Npd10 dout10 out10_n vdd vdd pmos_lvt l=20n nfin=2
Nnd10 dout10 out10_n vss vss nmos_lvt l=20n nfin=2
Npd11 dout11 out11_n vdd vdd pmos_lvt l=20n nfin=2
Nnd11 dout11 out11_n vss vss nmos_lvt l=20n nfin=2
Npd12 dout12 out12_n vdd vdd pmos_lvt l=20n nfin=2
Nnd12 dout12 out12_n vss vss nmos_lvt l=20n nfin=2
Npd13 dout13 out13_n vdd vdd pmos_lvt l=20n nfin=2
Nnd13 dout13 out13_n vss vss nmos_lvt l=20n nfin=2
Npd14 dout14 out14_n vdd vdd pmos_lvt l=20n nfin=2
Nnd14 dout14 out14_n vss vss nmos_lvt l=20n nfin=2
Npd15 dout15 out15_n vdd vdd pmos_lvt l=20n nfin=2
Nnd15 dout15 out15_n vss vss nmos_lvt l=20n nfin=2

* word clock
Npclk clk2g half3 vdd vdd pmos_lvt l=20n nfin=3           $ falls at the rise of ck3 with the word
Nnclk clk2g half3 vss vss nmos_lvt l=20n nfin=3

Cw_ck0_n ck0_n vss {0.15f*wire}
Cw_divm_pd divm_pd vss {0.15f*wire}
Cw_divm_nd divm_nd vss {0.15f*wire}
Cw_half0_m half0_m vss {0.15f*wire}
Cw_divs_pd divs_pd vss {0.15f*wire}
Cw_divs_nd divs_nd vss {0.15f*wire}
Cw_half0_q half0_q vss {0.15f*wire}
Cw_half0_n half0_n vss {0.15f*wire}
Cw_half0 half0 vss {0.15f*wire}
Cw_r1m_pd r1m_pd vss {0.15f*wire}
Cw_r1m_nd r1m_nd vss {0.15f*wire}
Cw_half1_m half1_m vss {0.15f*wire}
Cw_r1s_pd r1s_pd vss {0.15f*wire}
Cw_r1s_nd r1s_nd vss {0.15f*wire}
Cw_half1_q half1_q vss {0.15f*wire}
Cw_half1_n half1_n vss {0.15f*wire}
Cw_half1 half1 vss {0.15f*wire}
Cw_r2m_pd r2m_pd vss {0.15f*wire}
Cw_r2m_nd r2m_nd vss {0.15f*wire}
Cw_half2_m half2_m vss {0.15f*wire}
Cw_r2s_pd r2s_pd vss {0.15f*wire}
Cw_r2s_nd r2s_nd vss {0.15f*wire}
Cw_half2_q half2_q vss {0.15f*wire}
Cw_half2_n half2_n vss {0.15f*wire}
Cw_half2 half2 vss {0.15f*wire}
Cw_r3m_pd r3m_pd vss {0.15f*wire}
Cw_r3m_nd r3m_nd vss {0.15f*wire}
Cw_half3_m half3_m vss {0.15f*wire}
Cw_r3s_pd r3s_pd vss {0.15f*wire}
Cw_r3s_nd r3s_nd vss {0.15f*wire}
Cw_half3_q half3_q vss {0.15f*wire}
Cw_half3_n half3_n vss {0.15f*wire}
Cw_half3 half3 vss {0.15f*wire}
Cw_park_x park_x vss {0.15f*wire}
Cw_park park vss {0.15f*wire}
Cw_park_n park_n vss {0.15f*wire}
Cw_launch_x launch_x vss {0.15f*wire}
Cw_launch_n launch_n vss {0.15f*wire}
Cw_launch launch vss {0.15f*wire}
Cw_f0_p1 f0_p1 vss {0.15f*wire}
Cw_f0_p2 f0_p2 vss {0.15f*wire}
Cw_f0_n2 f0_n2 vss {0.15f*wire}
Cw_f0_n1 f0_n1 vss {0.15f*wire}
Cw_first0_n first0_n vss {0.15f*wire}
Cw_s0_p1 s0_p1 vss {0.15f*wire}
Cw_s0_p2 s0_p2 vss {0.15f*wire}
Cw_s0_n2 s0_n2 vss {0.15f*wire}
Cw_s0_n1 s0_n1 vss {0.15f*wire}
Cw_second0_n second0_n vss {0.15f*wire}
Cw_f1_p1 f1_p1 vss {0.15f*wire}
Cw_f1_p2 f1_p2 vss {0.15f*wire}
Cw_f1_n2 f1_n2 vss {0.15f*wire}
Cw_f1_n1 f1_n1 vss {0.15f*wire}
Cw_first1_n first1_n vss {0.15f*wire}
Cw_s1_p1 s1_p1 vss {0.15f*wire}
Cw_s1_p2 s1_p2 vss {0.15f*wire}
Cw_s1_n2 s1_n2 vss {0.15f*wire}
Cw_s1_n1 s1_n1 vss {0.15f*wire}
Cw_second1_n second1_n vss {0.15f*wire}
Cw_f2_p1 f2_p1 vss {0.15f*wire}
Cw_f2_p2 f2_p2 vss {0.15f*wire}
Cw_f2_n2 f2_n2 vss {0.15f*wire}
Cw_f2_n1 f2_n1 vss {0.15f*wire}
Cw_first2_n first2_n vss {0.15f*wire}
Cw_s2_p1 s2_p1 vss {0.15f*wire}
Cw_s2_p2 s2_p2 vss {0.15f*wire}
Cw_s2_n2 s2_n2 vss {0.15f*wire}
Cw_s2_n1 s2_n1 vss {0.15f*wire}
Cw_second2_n second2_n vss {0.15f*wire}
Cw_f3_p1 f3_p1 vss {0.15f*wire}
Cw_f3_p2 f3_p2 vss {0.15f*wire}
Cw_f3_n2 f3_n2 vss {0.15f*wire}
Cw_f3_n1 f3_n1 vss {0.15f*wire}
Cw_first3_n first3_n vss {0.15f*wire}
Cw_s3_p1 s3_p1 vss {0.15f*wire}
Cw_s3_p2 s3_p2 vss {0.15f*wire}
Cw_s3_n2 s3_n2 vss {0.15f*wire}
Cw_s3_n1 s3_n1 vss {0.15f*wire}
Cw_second3_n second3_n vss {0.15f*wire}
Cw_f4_p1 f4_p1 vss {0.15f*wire}
Cw_f4_p2 f4_p2 vss {0.15f*wire}
Cw_f4_n2 f4_n2 vss {0.15f*wire}
Cw_f4_n1 f4_n1 vss {0.15f*wire}
Cw_first4_n first4_n vss {0.15f*wire}
Cw_s4_p1 s4_p1 vss {0.15f*wire}
Cw_s4_p2 s4_p2 vss {0.15f*wire}
Cw_s4_n2 s4_n2 vss {0.15f*wire}
Cw_s4_n1 s4_n1 vss {0.15f*wire}
Cw_second4_n second4_n vss {0.15f*wire}
Cw_f5_p1 f5_p1 vss {0.15f*wire}
Cw_f5_p2 f5_p2 vss {0.15f*wire}
Cw_f5_n2 f5_n2 vss {0.15f*wire}
Cw_f5_n1 f5_n1 vss {0.15f*wire}
Cw_first5_n first5_n vss {0.15f*wire}
Cw_s5_p1 s5_p1 vss {0.15f*wire}
Cw_s5_p2 s5_p2 vss {0.15f*wire}
Cw_s5_n2 s5_n2 vss {0.15f*wire}
Cw_s5_n1 s5_n1 vss {0.15f*wire}
Cw_second5_n second5_n vss {0.15f*wire}
Cw_f6_p1 f6_p1 vss {0.15f*wire}
Cw_f6_p2 f6_p2 vss {0.15f*wire}
Cw_f6_n2 f6_n2 vss {0.15f*wire}
Cw_f6_n1 f6_n1 vss {0.15f*wire}
Cw_first6_n first6_n vss {0.15f*wire}
Cw_s6_p1 s6_p1 vss {0.15f*wire}
Cw_s6_p2 s6_p2 vss {0.15f*wire}
Cw_s6_n2 s6_n2 vss {0.15f*wire}
Cw_s6_n1 s6_n1 vss {0.15f*wire}
Cw_second6_n second6_n vss {0.15f*wire}
Cw_f7_p1 f7_p1 vss {0.15f*wire}
Cw_f7_p2 f7_p2 vss {0.15f*wire}
Cw_f7_n2 f7_n2 vss {0.15f*wire}
Cw_f7_n1 f7_n1 vss {0.15f*wire}
Cw_first7_n first7_n vss {0.15f*wire}
Cw_s7_p1 s7_p1 vss {0.15f*wire}
Cw_s7_p2 s7_p2 vss {0.15f*wire}
Cw_s7_n2 s7_n2 vss {0.15f*wire}
Cw_s7_n1 s7_n1 vss {0.15f*wire}
Cw_second7_n second7_n vss {0.15f*wire}
Cw_h0_pd h0_pd vss {0.15f*wire}
Cw_h0_nd h0_nd vss {0.15f*wire}
Cw_first0 first0 vss {0.15f*wire}
Cw_h1_pd h1_pd vss {0.15f*wire}
Cw_h1_nd h1_nd vss {0.15f*wire}
Cw_first1 first1 vss {0.15f*wire}
Cw_h2_pd h2_pd vss {0.15f*wire}
Cw_h2_nd h2_nd vss {0.15f*wire}
Cw_first2 first2 vss {0.15f*wire}
Cw_h3_pd h3_pd vss {0.15f*wire}
Cw_h3_nd h3_nd vss {0.15f*wire}
Cw_first3 first3 vss {0.15f*wire}
Cw_h4_pd h4_pd vss {0.15f*wire}
Cw_h4_nd h4_nd vss {0.15f*wire}
Cw_first4 first4 vss {0.15f*wire}
Cw_h5_pd h5_pd vss {0.15f*wire}
Cw_h5_nd h5_nd vss {0.15f*wire}
Cw_first5 first5 vss {0.15f*wire}
Cw_h6_pd h6_pd vss {0.15f*wire}
Cw_h6_nd h6_nd vss {0.15f*wire}
Cw_first6 first6 vss {0.15f*wire}
Cw_h7_pd h7_pd vss {0.15f*wire}
Cw_h7_nd h7_nd vss {0.15f*wire}
Cw_first7 first7 vss {0.15f*wire}
Cw_second0 second0 vss {0.15f*wire}
Cw_second1 second1 vss {0.15f*wire}
Cw_second2 second2 vss {0.15f*wire}
Cw_second3 second3 vss {0.15f*wire}
Cw_second4 second4 vss {0.15f*wire}
Cw_second5 second5 vss {0.15f*wire}
Cw_second6 second6 vss {0.15f*wire}
Cw_second7 second7 vss {0.15f*wire}
Cw_o0_pd o0_pd vss {0.15f*wire}
Cw_o0_nd o0_nd vss {0.15f*wire}
Cw_out0_n out0_n vss {0.15f*wire}
Cw_o1_pd o1_pd vss {0.15f*wire}
Cw_o1_nd o1_nd vss {0.15f*wire}
Cw_out1_n out1_n vss {0.15f*wire}
Cw_o2_pd o2_pd vss {0.15f*wire}
Cw_o2_nd o2_nd vss {0.15f*wire}
Cw_out2_n out2_n vss {0.15f*wire}
Cw_o3_pd o3_pd vss {0.15f*wire}
Cw_o3_nd o3_nd vss {0.15f*wire}
Cw_out3_n out3_n vss {0.15f*wire}
Cw_o4_pd o4_pd vss {0.15f*wire}
Cw_o4_nd o4_nd vss {0.15f*wire}
Cw_out4_n out4_n vss {0.15f*wire}
Cw_o5_pd o5_pd vss {0.15f*wire}
Cw_o5_nd o5_nd vss {0.15f*wire}
Cw_out5_n out5_n vss {0.15f*wire}
Cw_o6_pd o6_pd vss {0.15f*wire}
Cw_o6_nd o6_nd vss {0.15f*wire}
Cw_out6_n out6_n vss {0.15f*wire}
Cw_o7_pd o7_pd vss {0.15f*wire}
Cw_o7_nd o7_nd vss {0.15f*wire}
Cw_out7_n out7_n vss {0.15f*wire}
Cw_o8_pd o8_pd vss {0.15f*wire}
Cw_o8_nd o8_nd vss {0.15f*wire}
Cw_out8_n out8_n vss {0.15f*wire}
Cw_o9_pd o9_pd vss {0.15f*wire}
Cw_o9_nd o9_nd vss {0.15f*wire}
Cw_out9_n out9_n vss {0.15f*wire}
Cw_o10_pd o10_pd vss {0.15f*wire}
Cw_o10_nd o10_nd vss {0.15f*wire}
Cw_out10_n out10_n vss {0.15f*wire}
Cw_o11_pd o11_pd vss {0.15f*wire}
Cw_o11_nd o11_nd vss {0.15f*wire}
Cw_out11_n out11_n vss {0.15f*wire}
Cw_o12_pd o12_pd vss {0.15f*wire}
Cw_o12_nd o12_nd vss {0.15f*wire}
Cw_out12_n out12_n vss {0.15f*wire}
Cw_o13_pd o13_pd vss {0.15f*wire}
Cw_o13_nd o13_nd vss {0.15f*wire}
Cw_out13_n out13_n vss {0.15f*wire}
Cw_o14_pd o14_pd vss {0.15f*wire}
Cw_o14_nd o14_nd vss {0.15f*wire}
Cw_out14_n out14_n vss {0.15f*wire}
Cw_o15_pd o15_pd vss {0.15f*wire}
Cw_o15_nd o15_nd vss {0.15f*wire}
Cw_out15_n out15_n vss {0.15f*wire}
Cw_dout0 dout0 vss {0.15f*wire}
Cw_dout1 dout1 vss {0.15f*wire}
Cw_dout2 dout2 vss {0.15f*wire}
Cw_dout3 dout3 vss {0.15f*wire}
Cw_dout4 dout4 vss {0.15f*wire}
Cw_dout5 dout5 vss {0.15f*wire}
Cw_dout6 dout6 vss {0.15f*wire}
Cw_dout7 dout7 vss {0.15f*wire}
Cw_dout8 dout8 vss {0.15f*wire}
Cw_dout9 dout9 vss {0.15f*wire}
Cw_dout10 dout10 vss {0.15f*wire}
Cw_dout11 dout11 vss {0.15f*wire}
Cw_dout12 dout12 vss {0.15f*wire}
Cw_dout13 dout13 vss {0.15f*wire}
Cw_dout14 dout14 vss {0.15f*wire}
Cw_dout15 dout15 vss {0.15f*wire}
Cw_clk2g clk2g vss {0.15f*wire}
.ends demux2
