* ss_cold cspread=1.15 rspread=1.15 temp=0.0 vdd=0.735 wire=1.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 0.0
.param vdd=0.735
.param rspread=1.15
.param cspread=1.15
.param wire=1.0
