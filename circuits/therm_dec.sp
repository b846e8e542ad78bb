* Thermometer to Gray decoder
.subckt therm_dec t0 t1 t2 msb lsb vdd vss

* msb buffer
Npm1 t1b t1 vdd vdd pmos_lvt l=20n nfin=1    $ light load on the centre latch
Nnm1 t1b t1 vss vss nmos_lvt l=20n nfin=1
Npm2 msb t1b vdd vdd pmos_lvt l=20n nfin=2   $ drives the demux latch inputs and wire
Nnm2 msb t1b vss vss nmos_lvt l=20n nfin=2

* input inverters
Npl0 t0b t0 vdd vdd pmos_lvt l=20n nfin=1    $ one AOI22 pair each
Nnl0 t0b t0 vss vss nmos_lvt l=20n nfin=1
Npl2 t2b t2 vdd vdd pmos_lvt l=20n nfin=1
Nnl2 t2b t2 vss vss nmos_lvt l=20n nfin=1

* lsb = not(t0.t2 + t0b.t2b)
Nna lsb t0 xa vss nmos_lvt l=20n nfin=2      $ two in series, doubled to match the msb edge
Nnb xa t2 vss vss nmos_lvt l=20n nfin=2
Nnc lsb t0b xb vss nmos_lvt l=20n nfin=2
Nnd xb t2b vss vss nmos_lvt l=20n nfin=2
Npa xp t0 vdd vdd pmos_lvt l=20n nfin=2      $ two in series, doubled like the pull-down
Npb xp t2 vdd vdd pmos_lvt l=20n nfin=2
Npc lsb t0b xp vdd pmos_lvt l=20n nfin=2
Npd lsb t2b xp vdd pmos_lvt l=20n nfin=2

Cw_t1b t1b vss {0.15f*wire}
Cw_t0b t0b vss {0.15f*wire}
Cw_t2b t2b vss {0.15f*wire}
Cw_xa xa vss {0.15f*wire}
Cw_xb xb vss {0.15f*wire}
Cw_xp xp vss {0.15f*wire}
Cw_msb msb vss {0.15f*wire}
Cw_lsb lsb vss {0.15f*wire}
.ends therm_dec
