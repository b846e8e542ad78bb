Threshold of one mismatched slicer at one trim word

* supplies and static code, bits given by the bench
vdd vdd 0 {vdd}
vc0 code0 0 {bit0*vdd}
vc1 code1 0 {bit1*vdd}
vc2 code2 0 {bit2*vdd}
vc3 code3 0 {bit3*vdd}
vc4 code4 0 {bit4*vdd}
vc5 code5 0 {bit5*vdd}
vc6 code6 0 {bit6*vdd}
vc7 code7 0 {bit7*vdd}
vcb0 codeb0 0 {(1 - bit0)*vdd}
vcb1 codeb1 0 {(1 - bit1)*vdd}
vcb2 codeb2 0 {(1 - bit2)*vdd}
vcb3 codeb3 0 {(1 - bit3)*vdd}
vcb4 codeb4 0 {(1 - bit4)*vdd}
vcb5 codeb5 0 {(1 - bit5)*vdd}
vcb6 codeb6 0 {(1 - bit6)*vdd}
vcb7 codeb7 0 {(1 - bit7)*vdd}

* clocks behind 100 ohm, cka already high, window opens on the ckb edge
vcka cka_src 0 {vdd}
vckb ckb_src 0 pwl(0 0 4p 0 14p {vdd})
rcka cka_src cka 100
rckb ckb_src ckb 100

* input at the CTLE output common mode
vip inp 0 {0.5+vid/2}
vin inn 0 {0.5-vid/2}

* slicer with delvtrand on Ninp, trim and latch with a decoder-like load
xslicer inp inn cka ckb outp outn vdd 0 slicer mismatch={mismatch}
xtrim code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 cka ckb outp outn vdd 0 trim_dac
xlatch outn outp q vdd 0 sr_latch
cq q 0 {1f*cspread}

* previous decision low, so every point starts from the same latch state
.ic v(q)=0

* The first operating-point matrix is singular at a BSIM-CMG internal node (#t), and gmin
* stepping then takes two thirds of each run. Source stepping alone reaches the same point.
.option gminsteps=0
.param vid=0
.csparam low=low
.csparam high=high
.csparam resolution=resolution

.control
set num_threads=1
let runs = 0
let lo = low
let hi = high

* bisect the input over transient runs until the bracket is within the resolution
while hi - lo > resolution
  let mid = (lo + hi)/2
  alterparam vid = $&mid
  reset
  tran 1p 48p
  let last = length(time) - 1
  let decision = v(outp)[last] - v(outn)[last]
  if decision > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let runs = runs + 1
end

* the bench widens or fails a bracket that kept one edge
let low_moved = lo gt low
let high_moved = hi lt high
let thr = 1000*(lo + hi)/2
echo "threshold_mv = $&thr"
echo "low_moved = $&low_moved"
echo "high_moved = $&high_moved"
echo "runs = $&runs"
echo deck_finished
.endc
.end
