* SR latch
.subckt sr_latch s_n r_n q vdd vss

* set side, q = not(s_n and qb)
Nsetp q s_n vdd vdd pmos_slvt l=20n nfin=3  $ fast rise of q from a short set pulse
Nholdp q qb vdd vdd pmos_slvt l=20n nfin=1  $ keeper only
Nsetn1 q s_n stq vss nmos_slvt l=20n nfin=2  $ stacked pull-down
Nsetn2 stq qb vss vss nmos_slvt l=20n nfin=2  $ stacked pull-down

* reset side, qb = not(r_n and q)
Nrstp qb r_n vdd vdd pmos_slvt l=20n nfin=3  $ same as Nsetp
Nkeepp qb q vdd vdd pmos_slvt l=20n nfin=1  $ keeper only
Nrstn1 qb r_n stqb vss nmos_slvt l=20n nfin=2  $ stacked pull-down
Nrstn2 stqb q vss vss nmos_slvt l=20n nfin=2  $ stacked pull-down

* wire load
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_stq stq vss {0.15f*wire}
Cw_stqb stqb vss {0.15f*wire}
.ends sr_latch
