* OTA bench fixture, load: the deck's drive (acp, acn) into the inputs through 1 F, the output common-mode
* servo and 3 pF a side. The deck includes it after its drive.
Cacp acp inp 1
Cacn acn inn 1
* servo onto the CMFB control net x1.cmc through 1e12 H, DC only (the switched-capacitor CMFB has no DC path)
Ecm cmd 0 vol='v(vcmfb) + 5*((v(outp)+v(outn))/2 - v(vcm))'
Lcm cmd x1.cmc 1e12
* OTA2's holding-phase load (1 pF branch and the 2 pF ADC), without the switches' resistance
CLp outp 0 3p
CLn outn 0 3p
