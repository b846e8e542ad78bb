* Phase toggle
.subckt clk_toggle ck tog vdd vss

* The toggle makes its inverse clock from its own phase, so it stops when that
* phase stops, whatever the other phases do. It has no reset and needs none,
* since only its rate is watched. A loop of three inversions has no state that
* holds under a running clock, so from any start, the all-zero start of a uic
* transient included, it toggles at every rise of its phase within two rises.

* The held nodes and stack nodes have no DC path while their latch is shut, so
* an operating point with the toggle can fail, and every bench that holds it starts
* its transient with uic, as for demux2.

* make the inverse clock
Npckn ck_n ck vdd vdd pmos_lvt l=20n nfin=1    $ one fin: each phase sees two pmos and two nmos gates of one fin, equal on all four
Nnckn ck_n ck vss vss nmos_lvt l=20n nfin=1    $ one fin, drives two latch gates only

* master, open while the phase is low
Npmd pm tog vdd vdd pmos_lvt l=20n nfin=1      $ one fin, 250 ps to settle
Npmc m ck pm vdd pmos_lvt l=20n nfin=1         $ phase gate next to the held node, shuts at the rise
Nnmc m ck_n nm vss nmos_lvt l=20n nfin=1       $ inverse clock next to the held node
Nnmd nm tog vss vss nmos_lvt l=20n nfin=1      $ one fin, 250 ps to settle

* slave, open while the phase is high
Npsd ps m vdd vdd pmos_lvt l=20n nfin=1        $ one fin, 125 ps to settle
Npsc q ck_n ps vdd pmos_lvt l=20n nfin=1       $ inverse clock next to the held node
Nnsc q ck ns vss nmos_lvt l=20n nfin=1         $ phase gate next to the held node, opens at the rise
Nnsd ns m vss vss nmos_lvt l=20n nfin=1        $ one fin, 125 ps to settle

* drive the pin and close the loop
* The master's nmos side stays open for one inverter delay after the rise. The
* new output must pass the slave's stack and this inverter first, so it reaches
* the master only after the master has shut.
Nptog tog q vdd vdd pmos_lvt l=20n nfin=1      $ master's two data gates and one logic input
Nntog tog q vss vss nmos_lvt l=20n nfin=1      $ as the pmos, so both edges take about the same time

Cw_ck_n ck_n vss {0.15f*wire}
Cw_pm pm vss {0.15f*wire}
Cw_nm nm vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_ps ps vss {0.15f*wire}
Cw_ns ns vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_tog tog vss {0.15f*wire}
.ends clk_toggle
