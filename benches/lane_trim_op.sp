Trim reference at its operating point
* Code word from register bits, each bit with its complement
.subckt code_word b0 b1 b2 b3 b4 b5 b6 b7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vss params: code=0
Vb0 b0 vss {vdd*(code - 2*floor(code/2))}
Vb1 b1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
Vb2 b2 vss {vdd*(floor(code/4) - 2*floor(code/8))}
Vb3 b3 vss {vdd*(floor(code/8) - 2*floor(code/16))}
Vb4 b4 vss {vdd*(floor(code/16) - 2*floor(code/32))}
Vb5 b5 vss {vdd*(floor(code/32) - 2*floor(code/64))}
Vb6 b6 vss {vdd*(floor(code/64) - 2*floor(code/128))}
Vb7 b7 vss {vdd*floor(code/128)}
Vbb0 bb0 vss {vdd*(1 - code + 2*floor(code/2))}
Vbb1 bb1 vss {vdd*(1 - floor(code/2) + 2*floor(code/4))}
Vbb2 bb2 vss {vdd*(1 - floor(code/4) + 2*floor(code/8))}
Vbb3 bb3 vss {vdd*(1 - floor(code/8) + 2*floor(code/16))}
Vbb4 bb4 vss {vdd*(1 - floor(code/16) + 2*floor(code/32))}
Vbb5 bb5 vss {vdd*(1 - floor(code/32) + 2*floor(code/64))}
Vbb6 bb6 vss {vdd*(1 - floor(code/64) + 2*floor(code/128))}
Vbb7 bb7 vss {vdd*(1 - floor(code/128))}
.ends code_word

* supply, code and clocks low, outputs at the supply as in precharge
vdd vdd 0 {vdd}
xword c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 0 code_word code={word}
xtrim c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 0 0 vdd vdd vdd 0 trim_dac

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1
op
foreach node bias biasp biasn gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6
  let value = v(xtrim.$node)
  echo "trim_$node = $&value"
end
echo deck_finished
.endc
.end
