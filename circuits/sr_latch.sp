* SR latch
.subckt sr_latch s_n r_n q vdd vss

* set side, q = not(s_n and qb)
Nsetp q s_n vdd vdd pmos_slvt l=20n nfin=3  $ fast rise of q from a short set pulse
Nholdp q qb vdd vdd pmos_slvt l=20n nfin=1  $ keeper only
Nholdn q qb stq vss nmos_slvt l=20n nfin=2  $ stacked pull-down
Nsetn stq s_n vss vss nmos_slvt l=20n nfin=2  $ input at the bottom, so its channel charge does not depend on the state

* reset side, qb = not(r_n and q)
Nrstp qb r_n vdd vdd pmos_slvt l=20n nfin=3  $ same as Nsetp
Nkeepp qb q vdd vdd pmos_slvt l=20n nfin=1  $ keeper only
Nkeepn qb q stqb vss nmos_slvt l=20n nfin=2  $ stacked pull-down
Nrstn stqb r_n vss vss nmos_slvt l=20n nfin=2  $ same as Nsetn

* wire load
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_stq stq vss {0.15f*wire}
Cw_stqb stqb vss {0.15f*wire}
.ends sr_latch
