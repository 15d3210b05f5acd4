* Beglif top level

.subckt beglif vinp vinn voutp voutn clk phs iref vdd vss
XPRE vinp vinn fip fin vss prefilter
XBQ  fip fin voutp voutn p1 p1b p1d p1db p2 p2b p2d p2db vcm vbp vbpc vbnc vbn vcmfb vdd vss biquad
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db phs vdd vss clkgen
XBIAS iref vbp vbpc vbnc vbn vcmfb vcm vdd vss bias
* Estimated wire loads, 80 fF on each phase line across the switch array
CWP1   p1   vss 80f
CWP1B  p1b  vss 80f
CWP1D  p1d  vss 80f
CWP1DB p1db vss 80f
CWP2   p2   vss 80f
CWP2B  p2b  vss 80f
CWP2D  p2d  vss 80f
CWP2DB p2db vss 80f
* 100 fF on VCM, which runs to every branch
CWVCM  vcm  vss 100f
.ends beglif
