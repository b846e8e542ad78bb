* Slicer
.subckt slicer inp inn cka ckb outp outn vdd vss

* input pair, drains on the outputs
Ninp outn inp tail vss nmos_slvt l=20n nfin=10  $ 0.6 to 0.8 mS at the start of evaluation, for the noise budget
Ninn outp inn tail vss nmos_slvt l=20n nfin=10  $ matched to Ninp

* cross-coupled inverters
Nlatp outp outn tail vss nmos_slvt l=20n nfin=3  $ small, so the input pair carries most of the arm current
Nlatn outn outp tail vss nmos_slvt l=20n nfin=3  $ matched to Nlatp
Nlatpp outp outn vdd vdd pmos_slvt l=20n nfin=16  $ holds the high output above the latch threshold against Ninn
Nlatpn outn outp vdd vdd pmos_slvt l=20n nfin=16  $ matched to Nlatpp

* series tail, evaluates while both clocks are high
Ntaila tail cka mid vss nmos_slvt l=20n nfin=20  $ sets the tail current, with a linear input range for the trim
Ntailb mid ckb vss vss nmos_slvt l=20n nfin=20  $ same as Ntaila

* precharge on either clock low
Nprepa outp cka vdd vdd pmos_slvt l=20n nfin=3  $ restores the outputs within the 62 ps precharge
Nprepb outp ckb vdd vdd pmos_slvt l=20n nfin=3  $ same as Nprepa
Nprena outn cka vdd vdd pmos_slvt l=20n nfin=3  $ same as Nprepa
Nprenb outn ckb vdd vdd pmos_slvt l=20n nfin=3  $ same as Nprepa

* neutralising capacitors, ideal, equal to the input device overlap Cgd
Cneup outp inp {0.12f*cspread}  $ 10 fins x 0.012 fF
Cneun outn inn {0.12f*cspread}  $ 10 fins x 0.012 fF

* wire load
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
.ends slicer
