Slicer and latch race with the shortest window
* supplies and trim at code 0
vdd vdd 0 {vdd}
vcode code 0 0
vcodeb codeb 0 {vdd}

* clocks behind 100 ohm with 10 ps edges, window 58 ps between the ckb rise and the cka fall
vcka cka_src 0 pulse(0 {vdd} -5p 10p 10p {window_ps*1p - 10p + 64.75p} 250p)
vckb ckb_src 0 pulse(0 {vdd} 59.75p 10p 10p 115p 250p)
rcka cka_src cka 100
rckb ckb_src ckb 100

* minus 5 mV in the first window, plus 5 mV in the second
vip inp 0 pwl(0 {0.5-vid/2} 180p {0.5-vid/2} 190p {0.5+vid/2})
vin inn 0 pwl(0 {0.5+vid/2} 180p {0.5+vid/2} 190p {0.5-vid/2})

* slicer, trim and latch with a decoder-like load
xslicer inp inn cka ckb outp outn vdd 0 slicer
xtrim code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb cka ckb outp outn vdd 0 trim_dac
xlatch outn outp q vdd 0 sr_latch
cq q 0 {1f*cspread}
.param vid=5m window_ps=58

.control
set num_threads=1
tran 0.5p 560p
meas tran supply find v(vdd) at=1p
let half = supply/2

* window opens on the later rise, both measured at the slicer pins
meas tran open_ps when v(ckb)=half rise=2
meas tran close_ps when v(cka)=half fall=2
meas tran first_q find v(q) at=240p
meas tran set_ps when v(q)=half rise=1 td=250p
meas tran held_min min v(q) from=450p to=555p
let window_ps = (close_ps - open_ps)*1e12
let race_ps = (set_ps - open_ps)*1e12
let first_q = first_q/supply
let held_min = held_min/supply
echo "window_ps = $&window_ps"
echo "first_q = $&first_q"
echo "race_ps = $&race_ps"
echo "held_min = $&held_min"

* outputs and clocks for the precharge margin
wrdata race_outputs.dat v(outp) v(outn) v(cka) v(ckb)
echo deck_finished
.endc
.end
