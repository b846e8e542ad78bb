Bracket edges as the threshold deck reads them

* The bench replays the threshold deck's bisection, so it needs the doubles that ngspice
* makes of the bracket text. They differ from a correctly rounded parse in the last bit,
* which decides the sixth digit of some midpoints.
vread read 0 0
rread read 0 1
.csparam low0=low0
.csparam high0=high0
.csparam low1=low1
.csparam high1=high1
.csparam low2=low2
.csparam high2=high2
.csparam resolution=resolution

.control
set num_threads=1
set numdgt=17
op
print low0 high0 low1 high1 low2 high2 resolution
echo deck_finished
.endc
.end
