* Pad and termination
.subckt pad_term padp padn inp inn vdd vss

* pad and ESD load
Cpadp padp vss {149.5f*cspread}   $ 150 fF per side with the clamp pair and route wire
Cpadn padn vss {149.5f*cspread}   $ 150 fF per side with the clamp pair and route wire
Nesdnp padp vss vss vss nmos_rvt l=20n nfin=16   $ gate-grounded clamp, RVT keeps leakage low at 0.55 V
Nesdnn padn vss vss vss nmos_rvt l=20n nfin=16   $ gate-grounded clamp, RVT keeps leakage low at 0.55 V
Nesdpp padp vdd vdd vdd pmos_rvt l=20n nfin=16   $ gate-to-vdd clamp, matches the NMOS
Nesdpn padn vdd vdd vdd pmos_rvt l=20n nfin=16   $ gate-to-vdd clamp, matches the NMOS

* termination
Rtermp padp ctap {50*rspread}   $ half of the 100 ohm differential match
Rtermn padn ctap {50*rspread}   $ half of the 100 ohm differential match
Cctap ctap vss {1p*cspread}     $ common-mode return only, so the transmitter sets the DC level
Cw_ctap ctap vss {0.15f*wire}

* route to the CTLE
Rroutep padp inp {10*rspread}   $ estimated route, also isolates the CTLE gate load
Rrouten padn inn {10*rspread}   $ estimated route, also isolates the CTLE gate load
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
.ends
