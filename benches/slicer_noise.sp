Slicer input-referred noise at the start of evaluation
* supplies and trim at code 0
vdd vdd 0 {vdd}
vcode code 0 0
vcodeb codeb 0 {vdd}

* inputs balanced at the CTLE output common mode
vcm cm 0 {common_mode}
vinp inp cm dc 0 ac 0.5
einn inn cm inp cm -1

* both clocks high, outputs held at the supply as the window opens
* The cut node is held closed, because at DC the inverter chain would have opened
* the cut switches and left the input pair off the outputs.
vck ck 0 {vdd}
xslicer inp inn ck ck outp outn vdd 0 slicer
vcut xslicer.cut 0 dc {vdd}
xtrim code code code code code code code code codeb codeb codeb codeb codeb codeb codeb codeb ck ck outp outn vdd 0 trim_dac
xlatch outn outp q vdd 0 sr_latch
cq q 0 {1f*cspread}
vholdp outp 0 dc {vdd}
vholdn outn 0 dc {vdd}

* output currents as voltages, 1 V per A, through noiseless sources
hsensep sensep 0 vholdp 1
hsensen sensen 0 vholdn 1

* The KLU solver gives no .noise results, so this deck uses Sparse 1.3.
.option sparse

* operating points without gmin stepping, which only costs time here
.option gminsteps=0

.control
set num_threads=1
op
let value = @n.xslicer.ninp[gm]*1e6
echo "noise_gm_in_us = $&value"
let value = (v(inp)+v(inn))/2
echo "noise_input_cm_v = $&value"
ac dec 20 1e6 1e12
let gm = (v(sensep)-v(sensen))/(v(inp)-v(inn))
wrdata slicer_gm gm
noise v(sensep,sensen) vinp dec 20 1e6 1e12
setplot noise1
wrdata slicer_onoise onoise_spectrum
echo deck_finished
.endc
.end
