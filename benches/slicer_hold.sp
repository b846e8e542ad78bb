Slicer decision held against the following symbol
* supplies and trim at code 0
vdd vdd 0 {vdd}
vcode code 0 0
vcodeb codeb 0 {vdd}

* clocks behind 100 ohm with 10 ps edges, window 62.5 ps between the ckb rise and the cka fall
vcka cka_src 0 pulse(0 {vdd} -42.5p 10p 10p 115p 250p)
vckb ckb_src 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
rcka cka_src cka 100
rckb ckb_src ckb 100

* small input of either sign, then the opposite symbol from the switch time on
vip inp 0 pwl(0 {0.5+sign*small/2} {switch} {0.5+sign*small/2} {switch+10p} {0.5-sign*opposite/2})
vin inn 0 pwl(0 {0.5-sign*small/2} {switch} {0.5-sign*small/2} {switch+10p} {0.5+sign*opposite/2})

* slicer, trim and latch with a decoder-like load
xslicer inp inn cka ckb outp outn vdd 0 slicer
xtrim code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb cka ckb outp outn vdd 0 trim_dac
xlatch outn outp q vdd 0 sr_latch
cq q 0 {1f*cspread}

* previous decision opposite, so the latch has to change
.ic v(q)={vdd*(1-sign)/2}

.param sign=1 switch=1n

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1
set appendwrite
op
let supply = v(vdd)
let value = supply/2
set half = $&value
echo "supply = $&supply"

* each sign: the small input alone, then the opposite symbol 10 to 50 ps into the window.
* Each run stops 60 ps after the window closes at 87.5 ps, when the latch has settled.
foreach polarity 1 -1
  alterparam sign = $polarity
  alterparam switch = 1n
  reset
  tran 0.5p 160p
  meas tran opening when v(ckb)=$half rise=1
  wrdata hold.dat v(cka) v(ckb) v(inp,inn) v(outp) v(outn) v(q)
  set opensec = "$&opening"
  destroy all
  foreach delay 10 20 30 40 50
    let moment = $opensec + $delay*1e-12
    alterparam switch = $&moment
    reset
    tran 0.5p 160p
    wrdata hold.dat v(cka) v(ckb) v(inp,inn) v(outp) v(outn) v(q)
    destroy all
  end
end
echo deck_finished
.endc
.end
