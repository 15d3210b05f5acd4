* An extraction as Magic writes it: three fingers of one device (the middle one turned round), a
* finger of another device on the same nets but a different gate, two dummies (one shorted whole, one
* at a row end with gate, source and drain on the end strip's net a and an area Magic made up) and a
* capacitor.
.subckt fold a b g h vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=1u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X3 a h b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=9p pd=9u as=9p ps=9u w=5u l=1u pre_layout=0
X5 a a a vss sg13_hv_nmos ad=0.95p pd=5.38u as=40p ps=500u w=5u l=1u pre_layout=0
C0 a vss 1.5e-15
.ends fold
