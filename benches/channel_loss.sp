* Channel insertion loss at 8 GHz

* Differential source and load, 50 ohm a side
Vinp sourcep 0 dc 0 ac 1
Vinn sourcen 0 dc 0 ac 1 180
Rsourcep sourcep inp 50
Rsourcen sourcen inn 50
Xchannel inp inn outp outn channel
Rloadp outp 0 50
Rloadn outn 0 50

.control
set num_threads=1
ac lin 1 8e9 8e9
let loss = -db(v(outp) - v(outn))
echo "channel_loss_db = $&loss"
echo deck_finished
.endc

.end
