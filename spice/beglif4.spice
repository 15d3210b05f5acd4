* Beglif4: the fourth-order Butterworth cascade at 20 kHz, with the ports of beglif

.subckt beglif4 vinp vinn voutp voutn clk phs iref vdd vss
XPRE vinp vinn fip fin vss prefilter
* Stage A (Q 0.54) on swapped phases: it samples the prefilter on p2d, and its OTA2 holds during phase 1,
* while stage B's input branch samples it on p1d.
XBQA fip fin ap an p2 p2b p2d p2db p1 p1b p1d p1db vcm vbp vbpc vbnc vbn vcmfb vdd vss biquad4a
* Stage B (Q 1.31) on the standard phases: its OTA2 holds during p2, which contains phs, as in beglif.
XBQB ap an voutp voutn p1 p1b p1d p1db p2 p2b p2d p2db vcm vbp vbpc vbnc vbn vcmfb vdd vss biquad4b
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db phs vdd vss clkgen
XBIAS iref vbp vbpc vbnc vbn vcmfb vcm vdd vss bias
* Estimated wire loads: 160 fF on each phase line across both stages' switch arrays (beglif: 80 fF for one)
CWP1   p1   vss 160f
CWP1B  p1b  vss 160f
CWP1D  p1d  vss 160f
CWP1DB p1db vss 160f
CWP2   p2   vss 160f
CWP2B  p2b  vss 160f
CWP2D  p2d  vss 160f
CWP2DB p2db vss 160f
* 200 fF on VCM, which runs to every branch of both stages
CWVCM  vcm  vss 200f
* 30 fF on each interstage run, stage A's output to stage B's input branch
CWAP   ap   vss 30f
CWAN   an   vss 30f
.ends beglif4
