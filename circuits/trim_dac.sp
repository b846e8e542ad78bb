* Threshold trim DAC
.subckt trim_dac code0 code1 code2 code3 code4 code5 code6 code7 cka ckb outp outn vdd vss

* bias reference, the only static current
Rref vdd bias {44k*rspread}  $ about 10 uA into Nref at tt
Nref bias bias vss vss nmos_slvt l=20n nfin=4  $ four units, so one fin mirrors a quarter of the reference
Cref bias vss {20f*cspread}  $ holds the bias against the drain kick at each window edge

* inverted sign and clock
Nsigninvn signb code7 vss vss nmos_slvt l=20n nfin=1  $ static
Nsigninvp signb code7 vdd vdd pmos_slvt l=20n nfin=1  $ static
Nckbinvn ckbb ckb vss vss nmos_slvt l=20n nfin=1  $ reset only, not timing critical
Nckbinvp ckbb ckb vdd vdd pmos_slvt l=20n nfin=1  $ reset only, not timing critical

* sign selects which side's sources get the bias
Nbiasp bias code7 biasp vss nmos_slvt l=20n nfin=2  $ static pass, low resistance against the gate load
Noffp biasp signb vss vss nmos_slvt l=20n nfin=1  $ holds the unused side off
Nbiasn bias signb biasn vss nmos_slvt l=20n nfin=2  $ static pass, low resistance against the gate load
Noffn biasn code7 vss vss nmos_slvt l=20n nfin=1  $ holds the unused side off

* outp side, gated by both clocks
Nckpa outp cka ckp vss nmos_slvt l=20n nfin=6  $ full-scale current with a small drop
Nckpb ckp ckb sump vss nmos_slvt l=20n nfin=6  $ same as Nckpa
Nrstp sump ckbb vss vss nmos_slvt l=20n nfin=1  $ clears the sum node every precharge, so no decision history is kept

* binary weighted outp branches
Nswp0 sump code0 brp0 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcp0 brp0 biasp vss vss nmos_slvt l=20n nfin=1  $ weight 1
Nswp1 sump code1 brp1 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcp1 brp1 biasp vss vss nmos_slvt l=20n nfin=2  $ weight 2
Nswp2 sump code2 brp2 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcp2 brp2 biasp vss vss nmos_slvt l=20n nfin=4  $ weight 4
Nswp3 sump code3 brp3 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcp3 brp3 biasp vss vss nmos_slvt l=20n nfin=8  $ weight 8
Nswp4 sump code4 brp4 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcp4 brp4 biasp vss vss nmos_slvt l=20n nfin=16  $ weight 16
Nswp5 sump code5 brp5 vss nmos_slvt l=20n nfin=2  $ larger for the branch current
Nsrcp5 brp5 biasp vss vss nmos_slvt l=20n nfin=32  $ weight 32
Nswp6 sump code6 brp6 vss nmos_slvt l=20n nfin=4  $ larger for the branch current
Nsrcp6 brp6 biasp vss vss nmos_slvt l=20n nfin=64  $ weight 64

* outn side, gated by both clocks
Nckna outn cka ckn vss nmos_slvt l=20n nfin=6  $ full-scale current with a small drop
Ncknb ckn ckb sumn vss nmos_slvt l=20n nfin=6  $ same as Nckna
Nrstn sumn ckbb vss vss nmos_slvt l=20n nfin=1  $ clears the sum node every precharge, so no decision history is kept

* binary weighted outn branches
Nswn0 sumn code0 brn0 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcn0 brn0 biasn vss vss nmos_slvt l=20n nfin=1  $ weight 1
Nswn1 sumn code1 brn1 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcn1 brn1 biasn vss vss nmos_slvt l=20n nfin=2  $ weight 2
Nswn2 sumn code2 brn2 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcn2 brn2 biasn vss vss nmos_slvt l=20n nfin=4  $ weight 4
Nswn3 sumn code3 brn3 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcn3 brn3 biasn vss vss nmos_slvt l=20n nfin=8  $ weight 8
Nswn4 sumn code4 brn4 vss nmos_slvt l=20n nfin=1  $ passes the branch current
Nsrcn4 brn4 biasn vss vss nmos_slvt l=20n nfin=16  $ weight 16
Nswn5 sumn code5 brn5 vss nmos_slvt l=20n nfin=2  $ larger for the branch current
Nsrcn5 brn5 biasn vss vss nmos_slvt l=20n nfin=32  $ weight 32
Nswn6 sumn code6 brn6 vss nmos_slvt l=20n nfin=4  $ larger for the branch current
Nsrcn6 brn6 biasn vss vss nmos_slvt l=20n nfin=64  $ weight 64

* wire load
Cw_bias bias vss {0.15f*wire}
Cw_signb signb vss {0.15f*wire}
Cw_ckbb ckbb vss {0.15f*wire}
Cw_biasp biasp vss {0.15f*wire}
Cw_biasn biasn vss {0.15f*wire}
Cw_ckp ckp vss {0.15f*wire}
Cw_sump sump vss {0.15f*wire}
Cw_brp0 brp0 vss {0.15f*wire}
Cw_brp1 brp1 vss {0.15f*wire}
Cw_brp2 brp2 vss {0.15f*wire}
Cw_brp3 brp3 vss {0.15f*wire}
Cw_brp4 brp4 vss {0.15f*wire}
Cw_brp5 brp5 vss {0.15f*wire}
Cw_brp6 brp6 vss {0.15f*wire}
Cw_ckn ckn vss {0.15f*wire}
Cw_sumn sumn vss {0.15f*wire}
Cw_brn0 brn0 vss {0.15f*wire}
Cw_brn1 brn1 vss {0.15f*wire}
Cw_brn2 brn2 vss {0.15f*wire}
Cw_brn3 brn3 vss {0.15f*wire}
Cw_brn4 brn4 vss {0.15f*wire}
Cw_brn5 brn5 vss {0.15f*wire}
Cw_brn6 brn6 vss {0.15f*wire}
.ends trim_dac
