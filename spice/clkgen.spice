* Four-phase non-overlapping clock generator

* p1 is high while clk is high, p2 while clk is low. The delayed phases p1d/p2d drive the input-side
* switches, so that the bottom-plate switches on p1/p2 open first. pNb is the complement of pN,
* for the PMOS of each transmission gate.

.subckt clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db phs vdd vss

*** Input buffer: clk -> ckb -> ck. Small: it drives only the two NOR inputs and itself.
* PMOS 2.5x the NMOS width for roughly equal rise and fall (hv PMOS mobility).
Xib_n ckb clk vss vss sg13_hv_nmos w=0.6u l=0.45u
Xib_p ckb clk vdd vdd sg13_hv_pmos w=1.5u l=0.4u
Xic_n ck ckb vss vss sg13_hv_nmos w=0.6u l=0.45u
Xic_p ck ckb vdd vdd sg13_hv_pmos w=1.5u l=0.4u

*** NOR1: s1 = NOR(ckb, p2d). s1 high = phase 1 requested (clk high and p2d already low). The two
* NORs form a latch, each fed back from the other side's delayed phase at the TG gates, so a phase
* rises only after the opposite delayed phase has fallen.
* NMOS in parallel at the small-inverter width; series PMOS doubled (3 um) to keep the rise
* near the small inverter's. The fed-back input sits next to the output: it arrives last.
Xn1a_n s1 ckb vss vss sg13_hv_nmos w=0.6u l=0.45u
Xn1b_n s1 p2d vss vss sg13_hv_nmos w=0.6u l=0.45u
Xn1a_p m1 ckb vdd vdd sg13_hv_pmos w=3u l=0.4u
Xn1b_p s1 p2d m1 vdd sg13_hv_pmos w=3u l=0.4u

*** NOR2: s2 = NOR(ck, p1d). Mirror of NOR1.
Xn2a_n s2 ck vss vss sg13_hv_nmos w=0.6u l=0.45u
Xn2b_n s2 p1d vss vss sg13_hv_nmos w=0.6u l=0.45u
Xn2a_p m2 ck vdd vdd sg13_hv_pmos w=3u l=0.4u
Xn2b_p s2 p1d m2 vdd sg13_hv_pmos w=3u l=0.4u

*** Side 1, delay stage A: s1 -> d1 (slow) -> a1. Sets the non-overlap gap (p2d falls -> p1 rises).
* Long channel (L = 4 um) limits the current into the delay capacitor; the restoring inverter
* squares the edge.
Xda1_n d1 s1 vss vss sg13_hv_nmos w=0.3u l=4u
Xda1_p d1 s1 vdd vdd sg13_hv_pmos w=0.8u l=4u
* Delay capacitor, about 100 fF: NMOS gate to vss and PMOS gate to vdd (78-114 fF over the swing: each
* is in inversion over the half where the other is depleted). Use MOS gates, not a cmim: the cmim's
* 55 mOhm series resistor on this weakly driven node stops the whole-filter transient (doc/failures.md).
Xca1n vss d1 vss vss sg13_hv_nmos w=3.2u l=4u
Xca1p vdd d1 vdd vdd sg13_hv_pmos w=3.2u l=4u
Xra1_n a1 d1 vss vss sg13_hv_nmos w=0.6u l=0.45u
Xra1_p a1 d1 vdd vdd sg13_hv_pmos w=1.5u l=0.4u

*** Side 1, drivers for p1 / p1b. p1b is one inversion of a1, p1 two (through the pre-driver);
* the pre-driver is fast (it drives only one driver input) to keep the pN / pNb skew under
* 0.25 ns (clkgen bench, schematic).
Xpd1_n a1n a1 vss vss sg13_hv_nmos w=1u l=0.45u
Xpd1_p a1n a1 vdd vdd sg13_hv_pmos w=2.5u l=0.4u
* Drivers: 2 um / 5 um switch 140-190 fF in about 1 ns at tt. Each line carries 12 TG gates of its
* kind (3.4 fF NMOS, 7.2 fF PMOS) and about 100 fF of wire: about 140 fF on pN / pNd, 190 fF on pNb / pNdb.
* In beglif4 each line carries 24 gates and 160 fF (240 and 330 fF), and the clock rows still hold.
Xdp1_n p1 a1n vss vss sg13_hv_nmos w=2u l=0.45u
Xdp1_p p1 a1n vdd vdd sg13_hv_pmos w=5u l=0.4u
Xdp1b_n p1b a1 vss vss sg13_hv_nmos w=2u l=0.45u
Xdp1b_p p1b a1 vdd vdd sg13_hv_pmos w=5u l=0.4u

*** Side 1, delay stage B: a1 -> e1 (slow) -> b1. Sets the fall of p1 -> p1d (>= 3 ns at the
* fast corner); the rise of p1d follows p1 without it.
Xdb1_n e1 a1 vss vss sg13_hv_nmos w=0.3u l=4u
Xdb1_p e1 a1 vdd vdd sg13_hv_pmos w=0.8u l=4u
* Delay capacitor, about 38 fF: NMOS and PMOS gates as in stage A, 1.2 um wide. Stage A and B
* together set the widest span (p1 off -> p2d on) to 23.8 ns at ss, 3.0 V, 125 C, under 25 ns.
Xcb1n vss e1 vss vss sg13_hv_nmos w=1.2u l=4u
Xcb1p vdd e1 vdd vdd sg13_hv_pmos w=1.2u l=4u
* b1 = NAND(a1n, e1): rises as soon as a1 rises (through the fast a1n), falls only after
* e1 has risen, so p1d turns on with p1 and turns off delay B after it. Series NMOS doubled.
Xrb1_na b1 a1n mb1 vss sg13_hv_nmos w=1.2u l=0.45u
Xrb1_nb mb1 e1 vss vss sg13_hv_nmos w=1.2u l=0.45u
Xrb1_pa b1 a1n vdd vdd sg13_hv_pmos w=1.5u l=0.4u
Xrb1_pb b1 e1 vdd vdd sg13_hv_pmos w=1.5u l=0.4u

*** Side 1, drivers for p1d / p1db, as for p1 / p1b.
Xpd1d_n b1n b1 vss vss sg13_hv_nmos w=1u l=0.45u
Xpd1d_p b1n b1 vdd vdd sg13_hv_pmos w=2.5u l=0.4u
Xdp1d_n p1d b1n vss vss sg13_hv_nmos w=2u l=0.45u
Xdp1d_p p1d b1n vdd vdd sg13_hv_pmos w=5u l=0.4u
Xdp1db_n p1db b1 vss vss sg13_hv_nmos w=2u l=0.45u
Xdp1db_p p1db b1 vdd vdd sg13_hv_pmos w=5u l=0.4u

*** Side 2, delay stage A: s2 -> d2 -> a2 (as side 1).
Xda2_n d2 s2 vss vss sg13_hv_nmos w=0.3u l=4u
Xda2_p d2 s2 vdd vdd sg13_hv_pmos w=0.8u l=4u
Xca2n vss d2 vss vss sg13_hv_nmos w=3.2u l=4u     $ as Xca1n/p
Xca2p vdd d2 vdd vdd sg13_hv_pmos w=3.2u l=4u
Xra2_n a2 d2 vss vss sg13_hv_nmos w=0.6u l=0.45u
Xra2_p a2 d2 vdd vdd sg13_hv_pmos w=1.5u l=0.4u

*** Side 2, drivers for p2 / p2b (as side 1).
Xpd2_n a2n a2 vss vss sg13_hv_nmos w=1u l=0.45u
Xpd2_p a2n a2 vdd vdd sg13_hv_pmos w=2.5u l=0.4u
Xdp2_n p2 a2n vss vss sg13_hv_nmos w=2u l=0.45u
Xdp2_p p2 a2n vdd vdd sg13_hv_pmos w=5u l=0.4u
Xdp2b_n p2b a2 vss vss sg13_hv_nmos w=2u l=0.45u
Xdp2b_p p2b a2 vdd vdd sg13_hv_pmos w=5u l=0.4u

*** Side 2, delay stage B: a2 -> e2 -> b2 (as side 1).
Xdb2_n e2 a2 vss vss sg13_hv_nmos w=0.3u l=4u
Xdb2_p e2 a2 vdd vdd sg13_hv_pmos w=0.8u l=4u
Xcb2n vss e2 vss vss sg13_hv_nmos w=1.2u l=4u   $ as Xcb1n/p
Xcb2p vdd e2 vdd vdd sg13_hv_pmos w=1.2u l=4u
* b2 = NAND(a2n, e2): rises as soon as a2 rises (through the fast a2n), falls only after
* e2 has risen, so p2d turns on with p2 and turns off delay B after it. Series NMOS doubled.
Xrb2_na b2 a2n mb2 vss sg13_hv_nmos w=1.2u l=0.45u
Xrb2_nb mb2 e2 vss vss sg13_hv_nmos w=1.2u l=0.45u
Xrb2_pa b2 a2n vdd vdd sg13_hv_pmos w=1.5u l=0.4u
Xrb2_pb b2 e2 vdd vdd sg13_hv_pmos w=1.5u l=0.4u

*** Side 2, drivers for p2d / p2db (as side 1).
Xpd2d_n b2n b2 vss vss sg13_hv_nmos w=1u l=0.45u
Xpd2d_p b2n b2 vdd vdd sg13_hv_pmos w=2.5u l=0.4u
Xdp2d_n p2d b2n vss vss sg13_hv_nmos w=2u l=0.45u
Xdp2d_p p2d b2n vdd vdd sg13_hv_pmos w=5u l=0.4u
Xdp2db_n p2db b2 vss vss sg13_hv_nmos w=2u l=0.45u
Xdp2db_p p2db b2 vdd vdd sg13_hv_pmos w=5u l=0.4u

*** phs = AND(s2, p2d): rises two gates after p2d (itself a gate after p2), falls with s2 (delay A
* before p2 falls), so it lies inside p2 at both ends. NAND2 then an inverter driver.
* NAND: series NMOS doubled (1.2 um), PMOS at the small-inverter width.
Xhs_na h s2 hm vss sg13_hv_nmos w=1.2u l=0.45u
Xhs_nb hm p2d vss vss sg13_hv_nmos w=1.2u l=0.45u
Xhs_pa h s2 vdd vdd sg13_hv_pmos w=1.5u l=0.4u
Xhs_pb h p2d vdd vdd sg13_hv_pmos w=1.5u l=0.4u
* phs drives the ADC's sampling switches: 2 NMOS TG gates plus about 50 fF of wire, about 57 fF.
* Its driver is a third of the main drivers.
Xdhs_n phs h vss vss sg13_hv_nmos w=0.8u l=0.45u
Xdhs_p phs h vdd vdd sg13_hv_pmos w=2u l=0.4u

.ends clkgen
