* Phase interpolator
.subckt phase_interp cka ckb ckc ckd q1 q0 w3 w2 w1 w0 ckout vdd vss

* slew limiting
* Each phase is filtered before the quadrant select, so a select that changes
* hands the mixer a phase that is already slewed.
Rsa cka slow_a {5k*rspread}   $ with Csa a 53 ps time constant at the slow corners, so the mixer gates still swing most of the supply
Csa slow_a vss {8f*cspread}   $ larger than the mixer gates behind the selects
Rsb ckb slow_b {5k*rspread}
Csb slow_b vss {8f*cspread}
Rsc ckc slow_c {5k*rspread}
Csc slow_c vss {8f*cspread}
Rsd ckd slow_d {5k*rspread}
Csd slow_d vss {8f*cspread}

* weight delay
* At a quadrant change the weights reach the switches about 10 ps after the
* selects, so the leading side's gate has left its old phase before it takes
* 15 more units. Each capacitor is trimmed by its bit's gate load, so the four
* bits arrive together and a carry passes no other weight.
Rw3 w3 w3d {5k*rspread}
Cw3 w3d vss {0.8f*cspread}   $ 24 fins of gates on w3d
Rw2 w2 w2d {5k*rspread}
Cw2 w2d vss {1.5f*cspread}   $ 12 fins
Rw1 w1 w1d {5k*rspread}
Cw1 w1d vss {1.9f*cspread}   $ 6 fins
Rw0 w0 w0d {5k*rspread}
Cw0 w0d vss {2f*cspread}   $ 4 fins

* setting complements
Nq1p q1n q1 vdd vdd pmos_lvt l=20n nfin=1   $ static, drives only select gates
Nq1n q1n q1 vss vss nmos_lvt l=20n nfin=1
Nq0p q0n q0 vdd vdd pmos_lvt l=20n nfin=1
Nq0n q0n q0 vss vss nmos_lvt l=20n nfin=1
Nw3p w3n w3d vdd vdd pmos_lvt l=20n nfin=4   $ drives the two 8-fin switches of the heaviest weight
Nw3n w3n w3d vss vss nmos_lvt l=20n nfin=4
Nw2p w2n w2d vdd vdd pmos_lvt l=20n nfin=2   $ scaled with its weight
Nw2n w2n w2d vss vss nmos_lvt l=20n nfin=2
Nw1p w1n w1d vdd vdd pmos_lvt l=20n nfin=1
Nw1n w1n w1d vss vss nmos_lvt l=20n nfin=1
Nw0p w0n w0d vdd vdd pmos_lvt l=20n nfin=1
Nw0n w0n w0d vss vss nmos_lvt l=20n nfin=1

* late selects of the trailing side
* At a quadrant change the leading side takes over the trailing side's phase at
* once, and the trailing side lets go of it only some 60 ps later. Both sides then
* carry one phase while the weights move, so the blend cannot jump a UI. This holds
* for steps upward only, so the setting must never step down across a quadrant.
Rq1l q1 q1_late {30k*rspread}   $ a 60 ps time constant with Cq1l
Cq1l q1_late vss {2f*cspread}
Rq1nl q1n q1n_late {30k*rspread}
Cq1nl q1n_late vss {2f*cspread}
Rq0l q0 q0_late {30k*rspread}
Cq0l q0_late vss {2f*cspread}
Rq0nl q0n q0n_late {30k*rspread}
Cq0nl q0n_late vss {2f*cspread}

* odd phase, ckd in quadrants 2 and 3
Nob_n odd q1n slow_b vss nmos_lvt l=20n nfin=8   $ 8 fins let the mixer gate behind a select follow its new phase within a few ps
Nob_p odd q1 slow_b vdd pmos_lvt l=20n nfin=8
Nod_n odd q1 slow_d vss nmos_lvt l=20n nfin=8
Nod_p odd q1n slow_d vdd pmos_lvt l=20n nfin=8

* even phases, ckc leads in quadrant 2 and trails in quadrant 1
Nla_n lead_even q1n slow_a vss nmos_lvt l=20n nfin=8
Nla_p lead_even q1 slow_a vdd pmos_lvt l=20n nfin=8
Nlc_n lead_even q1 slow_c vss nmos_lvt l=20n nfin=8
Nlc_p lead_even q1n slow_c vdd pmos_lvt l=20n nfin=8
Ntc_n trail_even q1n_late slow_c vss nmos_lvt l=20n nfin=8
Ntc_p trail_even q1_late slow_c vdd pmos_lvt l=20n nfin=8
Nta_n trail_even q1_late slow_a vss nmos_lvt l=20n nfin=8
Nta_p trail_even q1n_late slow_a vdd pmos_lvt l=20n nfin=8

* quadrant halves, the odd phase leads in quadrants 1 and 3
Nle_n lead q0n lead_even vss nmos_lvt l=20n nfin=8
Nle_p lead q0 lead_even vdd pmos_lvt l=20n nfin=8
Nlo_n lead q0 odd vss nmos_lvt l=20n nfin=8
Nlo_p lead q0n odd vdd pmos_lvt l=20n nfin=8
Nto_n trail q0n_late odd vss nmos_lvt l=20n nfin=8
Nto_p trail q0_late odd vdd pmos_lvt l=20n nfin=8
Nte_n trail q0_late trail_even vss nmos_lvt l=20n nfin=8
Nte_p trail q0n_late trail_even vdd pmos_lvt l=20n nfin=8

* leading side, 16 - weight units
* The PMOS switches are SLVT and the NMOS switches RVT. With LVT on both, the
* NMOS units win the contention and the high time grows by 5 % at mid weights.
Nlin_p lead_up lead vdd vdd pmos_slvt l=20n nfin=20   $ SLVT, so the filtered phase keeps it well on at ss_cold and the 16 fins of switches are not compressed
Nlin_n lead_down lead vss vss nmos_slvt l=20n nfin=17   $ with the output stage, sets the duty after clk_buf
Nlfix_p mix vss lead_up vdd pmos_slvt l=20n nfin=1   $ the unit that takes weight 15 on to the next quadrant's weight 0
Nlfix_n mix vdd lead_down vss nmos_rvt l=20n nfin=1
Nl0_p mix w0d lead_up vdd pmos_slvt l=20n nfin=1   $ one unit
Nl0_n mix w0n lead_down vss nmos_rvt l=20n nfin=1
Nl1_p mix w1d lead_up vdd pmos_slvt l=20n nfin=2   $ two units
Nl1_n mix w1n lead_down vss nmos_rvt l=20n nfin=2
Nl2_p mix w2d lead_up vdd pmos_slvt l=20n nfin=4   $ four units
Nl2_n mix w2n lead_down vss nmos_rvt l=20n nfin=4
Nl3_p mix w3d lead_up vdd pmos_slvt l=20n nfin=8   $ eight units
Nl3_n mix w3n lead_down vss nmos_rvt l=20n nfin=8

* trailing side, weight units
Ntin_p trail_up trail vdd vdd pmos_slvt l=20n nfin=20   $ same as the leading side
Ntin_n trail_down trail vss vss nmos_slvt l=20n nfin=17
Nt0_p mix w0n trail_up vdd pmos_slvt l=20n nfin=1
Nt0_n mix w0d trail_down vss nmos_rvt l=20n nfin=1
Nt1_p mix w1n trail_up vdd pmos_slvt l=20n nfin=2
Nt1_n mix w1d trail_down vss nmos_rvt l=20n nfin=2
Nt2_p mix w2n trail_up vdd pmos_slvt l=20n nfin=4
Nt2_n mix w2d trail_down vss nmos_rvt l=20n nfin=4
Nt3_p mix w3n trail_up vdd pmos_slvt l=20n nfin=8
Nt3_n mix w3d trail_down vss nmos_rvt l=20n nfin=8
Cmix mix vss {20f*cspread}   $ the sides charge it over about a phase step, which straightens the blend at ff_cold without slowing the filters

* output
* The mix node ramps slowly, so the duty after clk_buf follows where this stage
* switches. Near half the supply the duty over the weights is flattest at every corner.
Nout_p ckout mix vdd vdd pmos_slvt l=20n nfin=5   $ SLVT; with the pull-down, switches at 0.49 of the supply at tt and moves less over the corners than LVT
Nout_n ckout mix vss vss nmos_slvt l=20n nfin=3   $ shares the pull-down with Nout_nl, since all-SLVT leaves ss_cold 0.4 % under tt
Nout_nl ckout mix vss vss nmos_lvt l=20n nfin=2   $ lifts the threshold at ss_cold against ff_cold, which evens the duty across the corners

Cw_mix mix vss {0.15f*wire}
Cw_ckout ckout vss {0.15f*wire}
Cw_slow_a slow_a vss {0.15f*wire}
Cw_slow_b slow_b vss {0.15f*wire}
Cw_slow_c slow_c vss {0.15f*wire}
Cw_slow_d slow_d vss {0.15f*wire}
Cw_odd odd vss {0.15f*wire}
Cw_lead_even lead_even vss {0.15f*wire}
Cw_trail_even trail_even vss {0.15f*wire}
Cw_lead lead vss {0.15f*wire}
Cw_trail trail vss {0.15f*wire}
Cw_lead_up lead_up vss {0.15f*wire}
Cw_lead_down lead_down vss {0.15f*wire}
Cw_trail_up trail_up vss {0.15f*wire}
Cw_trail_down trail_down vss {0.15f*wire}
.ends phase_interp
