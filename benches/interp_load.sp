* Clock load of one phase
* The clock gates of the phase's six slicers and six trims by kind. The tails and trim
* switches are NMOS gates, whose channel charge loads the falling edge more than a
* capacitor of the same charge does, which moves the duty after clk_buf by about 1 %.
* With the demux and wires as 1.5 fF, this load takes the charge of the buffer bench's
* real loads within 1 % at every corner.
.subckt bank_load ck vdd
Ngates 0 ck 0 0 nmos_slvt l=20n nfin=252
Nprecharge vdd ck vdd vdd pmos_slvt l=20n nfin=36
Ncut_n cut ck 0 0 nmos_slvt l=20n nfin=27
Ncut_p cut ck vdd vdd pmos_slvt l=20n nfin=27
Ccut cut 0 3f
Cdemux ck 0 1.5f
.ends bank_load
