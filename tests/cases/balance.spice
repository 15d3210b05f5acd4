* A netlist as Magic writes it, for layout/balance.py: each matched pair's halves (one finger turned
* round in some), a dummy on fn with a made-up area, the tail cascode on vbnc, wiring capacitors.
.subckt ota inp inn outp outn vbp vbpc vbnc vdd vss
X0 fn inp tail vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=15u l=1.4u pre_layout=0
X1 tail inp fn vss sg13_hv_nmos ad=1p pd=5u as=3p ps=12u w=15u l=1.4u pre_layout=0
X2 fp inn tail vss sg13_hv_nmos ad=4p pd=20u as=1p ps=5u w=15u l=1.4u pre_layout=0
X3 fp inn tail vss sg13_hv_nmos ad=1p pd=2u as=1p ps=5u w=15u l=1.4u pre_layout=0
X4 fn fn fn vss sg13_hv_nmos ad=2.85p pd=15.38u as=40p ps=500u w=15u l=1.4u pre_layout=0
X5 vdd vbp fn vdd sg13_hv_pmos ad=1p pd=1u as=6p ps=30u w=12u l=1u pre_layout=0
X6 fn vbp vdd vdd sg13_hv_pmos ad=6p pd=30u as=1p ps=1u w=12u l=1u pre_layout=0
X7 fp vbp vdd vdd sg13_hv_pmos ad=12p pd=60u as=2p ps=2u w=24u l=1u pre_layout=0
X8 outn vbpc fn vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X9 outp vbpc fp vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X10 outn vbnc sn vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X11 sp vbnc outp vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X12 tc vbnc tail vss sg13_hv_nmos ad=19p pd=100u as=19p ps=100u w=100u l=1u pre_layout=0
X13 sn cmc vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X14 vss cmc sp vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X15 cmc outn cap_cmim l=12.8u w=12.8u
Cw0 fn fp 1e-15
Cw1 fn vss 9e-15
Cw2 fp vss 8e-15
Cw3 fp vdd 1e-15
Cw4 inp inn 2e-15
Cw5 inp vss 3e-15
Cw6 inn vss 3e-15
Cw7 outn vss 2e-14
Cw8 outp vss 2e-14
Cw9 sn vss 5e-15
Cw10 sp vss 5e-15
Cw11 ran_t vss 1e-14
Cw12 rap_t vss 10f
Cw13 ran_b vss 1e-14
Cw14 rap_b vss 1e-14
Cw15 rbn_t vss 1e-14
Cw16 rbp_t vss 1e-14
Cw17 rbn_b vss 1e-14
Cw18 rbp_b vss 1e-14
.ends ota
