Thermometer decoder truth table
* supply
vdd vdd 0 {vdd}

* thermometer inputs through 100 ohm, every code once in the order 0, 1, 3, 7, 5, 2, 6, 4, 0
vt0 src0 0 pwl(0 0 145p 0 155p {vdd} 295p {vdd} 305p {vdd} 445p {vdd} 455p {vdd} 595p {vdd} 605p {vdd} 745p {vdd} 755p 0 895p 0 905p 0 1045p 0 1055p 0 1195p 0 1205p 0)
vt1 src1 0 pwl(0 0 145p 0 155p 0 295p 0 305p {vdd} 445p {vdd} 455p {vdd} 595p {vdd} 605p 0 745p 0 755p {vdd} 895p {vdd} 905p {vdd} 1045p {vdd} 1055p 0 1195p 0 1205p 0)
vt2 src2 0 pwl(0 0 145p 0 155p 0 295p 0 305p 0 445p 0 455p {vdd} 595p {vdd} 605p {vdd} 745p {vdd} 755p 0 895p 0 905p {vdd} 1045p {vdd} 1055p {vdd} 1195p {vdd} 1205p 0)
rt0 src0 t0 100
rt1 src1 t1 100
rt2 src2 t2 100

* one decoder per bank on the same inputs
xdec0 t0 t1 t2 msb0 lsb0 vdd 0 therm_dec
xdec1 t0 t1 t2 msb1 lsb1 vdd 0 therm_dec
xdec2 t0 t1 t2 msb2 lsb2 vdd 0 therm_dec
xdec3 t0 t1 t2 msb3 lsb3 vdd 0 therm_dec

* demux input load, two sampler gate pairs and their wire
cmsb0 msb0 0 0.4f
clsb0 lsb0 0 0.4f
cmsb1 msb1 0 0.4f
clsb1 lsb1 0 0.4f
cmsb2 msb2 0 0.4f
clsb2 lsb2 0 0.4f
cmsb3 msb3 0 0.4f
clsb3 lsb3 0 0.4f

.control
set num_threads=1
tran 1p 1350p 0 1p
set wr_singlescale
set wr_vecnames
wrdata decoder.dat v(t0) v(t1) v(t2) v(msb0) v(lsb0) v(msb1) v(lsb1) v(msb2) v(lsb2) v(msb3) v(lsb3)
echo deck_finished
.endc
.end
