* OTA bench fixture, DC feedback: each output of X1 to the opposite input through 1e12 H (a short at DC,
* open above 1 Hz), the outputs held at the deck's vod differential. The deck includes it after X1.
Lfbp outn fbp 1e12
Vfbp inp fbp dc {vod/2}
Lfbn outp fbn 1e12
Vfbn inn fbn dc {-vod/2}
