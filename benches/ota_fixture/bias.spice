* OTA bench fixture, bias: 10 MOhm beside the deck's iref, and the bias block. The deck includes it after
* its Iref line.
.option rshunt=1e12
Rref iref 0 10meg
Xb iref vbp vbpc vbnc vbn vcmfb vcm vdd 0 bias
