* Bias block

.subckt bias iref vbp vbpc vbnc vbn vcmfb vcm vdd vss

* ---- iref diode, 10 uA sunk out of the iref pin: cascoded PMOS, gate of the source device at the
* iref node (Sooch). Each bias line is the gate of a replica of the OTA device it drives (same L, same
* width per finger, same current density), so a threshold shift moves both alike.
* vbp: unit PMOS source 12u/1u at 10 uA (Vsg about 0.87 V at tt); each OTA fold source is 10 of these
XMR0 r0 vbp vdd vdd sg13_hv_pmos w=12u l=1u
* the diode's gate line vbp joins the iref node through a short rppd (about 2 kOhm): it carries
* no DC current and keeps the pin's wiring apart from the bias line
XRJ iref vbp vss rppd w=1u l=7.5u b=0
* unit PMOS cascode 10u/0.5u at 10 uA; each OTA PMOS cascode is 5 of these at 50 uA
XMR0C iref vbpc r0 vdd sg13_hv_pmos w=10u l=0.5u

* ---- vbnc, NMOS cascode gate: simple mirror from vbp into a weak NMOS diode. The cascode headroom is
* then a difference of two gate voltages of one type, and tracks threshold (no fixed resistor drops).
* 6u/2u: about a quarter of the unit's current (2.3 uA); L = 2u keeps it steady although its VSD is large.
* Start-up: with no current in the iref diode the external sink pulls iref and vbp low, XMA conducts,
* vbnc rises, XMC pulls vbpc down and the diode's cascode opens. An operating point started from the
* zero-current state lands on the normal one, and a 10 us supply ramp starts it.
XMA vbnc vbp vdd vdd sg13_hv_pmos w=6u l=2u
* weak NMOS diode, W/L 0.1 at 2.3 uA: Vgs about 0.35 V above the NMOS cascode's, so the OTA's NMOS
* sinks sit at VDS about 0.30 to 0.48 V; the bias's own cascodes (drain at vbn) bound it from above
XMAD vbnc vbnc vss vss sg13_hv_nmos w=0.3u l=3u

* ---- vbpc, PMOS cascode gate: NMOS copy of XMAD (same gate, same size) sinks about 2.3 uA from a weak
* PMOS diode 1u/3u, Vsg about 0.4 V above the PMOS cascode's. The fold sources sit at VSD about
* 0.35 to 0.48 V (VSD - VDSAT >= 0.18 V at every corner).
XMC vbpc vbnc vss vss sg13_hv_nmos w=0.3u l=3u
XMCD vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=3u

* ---- vbn: cascoded PMOS mirror (unit, 10 uA) into the NMOS low-voltage cascode diode
* (sink unit 5u/1u with its gate at the cascode's drain, cascode unit 10u/1u: the OTA's tail and its cascode)
XMD0 d0 vbp vdd vdd sg13_hv_pmos w=12u l=1u
XMD0C vbn vbpc d0 vdd sg13_hv_pmos w=10u l=0.5u
XMND0C vbn vbnc nd0 vss sg13_hv_nmos w=10u l=1u
XMND0 nd0 vbn vss vss sg13_hv_nmos w=5u l=1u

* ---- vcmfb: the same replica at half width and half current (5 uA), on its own branch so that the
* CMFB refresh kicks do not reach the tail's gate; it is the gate voltage the CMFB sinks need for
* nominal current
XME0 e0 vbp vdd vdd sg13_hv_pmos w=6u l=1u
XME0C vcmfb vbpc e0 vdd sg13_hv_pmos w=5u l=0.5u
XMNE0C vcmfb vbnc ne0 vss sg13_hv_nmos w=5u l=1u
XMNE0 ne0 vcmfb vss vss sg13_hv_nmos w=2.5u l=1u

* ---- vcm = VDD/2: two equal rppd strings of 4 x 154 squares (about 160 kOhm each, 10 uA at 3.3 V)
XRU1 vdd ru1 vss rppd w=0.5u l=77u b=0
XRU2 ru1 ru2 vss rppd w=0.5u l=77u b=0
XRU3 ru2 ru3 vss rppd w=0.5u l=77u b=0
XRU4 ru3 vcm vss rppd w=0.5u l=77u b=0
XRL1 vcm rl1 vss rppd w=0.5u l=77u b=0
XRL2 rl1 rl2 vss rppd w=0.5u l=77u b=0
XRL3 rl2 rl3 vss rppd w=0.5u l=77u b=0
XRL4 rl3 vss vss rppd w=0.5u l=77u b=0
* decoupling 2 x 5 pF in equal parts to vdd and vss, so vcm follows VDD/2 under supply ripple.
* Differential branch kicks cancel on vcm; a lone 1 pF branch 0.25 V off moves it 23 mV (1p/11p),
* which the 80 kOhm source recovers with a 0.9 us time constant. Bottom plates on the supplies.
XCVU vcm vdd cap_cmim w=57.5u l=57.5u
XCVL vcm vss cap_cmim w=57.5u l=57.5u

* ---- Estimated wire loads, 50 fF on each bias line to the OTAs
CWBP vbp vss 50f
CWBPC vbpc vss 50f
CWBNC vbnc vss 50f
CWBN vbn vss 50f
CWCF vcmfb vss 50f
CWCM vcm vss 50f

.ends bias
