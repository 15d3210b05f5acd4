Beglif4 clkgen: the clock generator with the cascade's load; phases, non-overlap, delays, complement skew, phs timing, supply current
* clk: 0/vdd, 1 MHz, 50 % duty, 2 ns edges, through 50 ohm; first rising edge at 250 ns.
* Measured on the second period (clk rises at 1.25 us, falls at 1.75 us, rises at 2.25 us), after a whole
* period that clears the operating point's start.
* Each phase output carries 24 TG gates of the matching kind (both stages of beglif4) plus 160 fF of wire
* (spice/beglif4.spice); phs 2 + 50 fF.
* A TG conducts while its NMOS gate is above vdd/2 or its PMOS gate below vdd/2.
* Figures (ns, uA):
*   gap_12_n_ns, gap_12_p_ns: p1d falls -> p2 rises, and p1db rises -> p2b falls (each pair of gates)
*   gap_12_ns: from the later of p1d / p1db turning off to the earlier of p2 / p2b turning on
*   gap_21_n_ns, gap_21_p_ns, gap_21_ns: the same for p2d / p2db -> p1 / p1b
*   gap_min_ns: the smaller of gap_12_ns and gap_21_ns
*   span_12_ns, span_21_ns: the widest non-overlap of a conducting pair, p1 pair off -> p2d pair on;
*   span_max_ns, the larger of the two
*   dly_1_ns, dly_2_ns: p1 falls -> p1d falls (n gates); dly_1b_ns, dly_2b_ns: p1b rises -> p1db rises
*   dly_1_pair_ns, dly_2_pair_ns: p1 pair fully off -> p1d pair starts to turn off; delay_min_ns, the smaller
*   skew_max_ns: largest |pN - pNb| crossing difference over the eight edges of the four pairs
*   phs_rise_after_p2_ns, phs_fall_before_p2_ns: both positive when phs lies inside p2
*   i_vdd_ua: the generator's average supply current over one period
* The meas results, in s and A, go to meas.txt so that only the figures above are printed. A failed
* meas still prints its error and leaves its vector undefined, and signoff voids the run.

Vdd vdd 0 {vdd}
Vss vss 0 0
* Bulk supply of the load switches, apart so that i(Vdd) is the generator's alone.
Vddl vddl 0 {vdd}
Vcm vcm 0 {vdd/2}
Vclk clks 0 PULSE(0 {vdd} 249n 2n 2n 498n 1u)
Rclk clks clk 50

Xdut clk p1 p1b p1d p1db p2 p2b p2d p2db phs vdd vss clkgen

* 24 switches on p1 / p1b
Xl_p1_00 vcm vcm p1 p1b vddl vss tgate
Xl_p1_01 vcm vcm p1 p1b vddl vss tgate
Xl_p1_02 vcm vcm p1 p1b vddl vss tgate
Xl_p1_03 vcm vcm p1 p1b vddl vss tgate
Xl_p1_04 vcm vcm p1 p1b vddl vss tgate
Xl_p1_05 vcm vcm p1 p1b vddl vss tgate
Xl_p1_06 vcm vcm p1 p1b vddl vss tgate
Xl_p1_07 vcm vcm p1 p1b vddl vss tgate
Xl_p1_08 vcm vcm p1 p1b vddl vss tgate
Xl_p1_09 vcm vcm p1 p1b vddl vss tgate
Xl_p1_10 vcm vcm p1 p1b vddl vss tgate
Xl_p1_11 vcm vcm p1 p1b vddl vss tgate
Xl_p1_12 vcm vcm p1 p1b vddl vss tgate
Xl_p1_13 vcm vcm p1 p1b vddl vss tgate
Xl_p1_14 vcm vcm p1 p1b vddl vss tgate
Xl_p1_15 vcm vcm p1 p1b vddl vss tgate
Xl_p1_16 vcm vcm p1 p1b vddl vss tgate
Xl_p1_17 vcm vcm p1 p1b vddl vss tgate
Xl_p1_18 vcm vcm p1 p1b vddl vss tgate
Xl_p1_19 vcm vcm p1 p1b vddl vss tgate
Xl_p1_20 vcm vcm p1 p1b vddl vss tgate
Xl_p1_21 vcm vcm p1 p1b vddl vss tgate
Xl_p1_22 vcm vcm p1 p1b vddl vss tgate
Xl_p1_23 vcm vcm p1 p1b vddl vss tgate
* 24 switches on p1d / p1db
Xl_p1d_00 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_01 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_02 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_03 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_04 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_05 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_06 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_07 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_08 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_09 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_10 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_11 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_12 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_13 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_14 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_15 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_16 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_17 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_18 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_19 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_20 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_21 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_22 vcm vcm p1d p1db vddl vss tgate
Xl_p1d_23 vcm vcm p1d p1db vddl vss tgate
* 24 switches on p2 / p2b
Xl_p2_00 vcm vcm p2 p2b vddl vss tgate
Xl_p2_01 vcm vcm p2 p2b vddl vss tgate
Xl_p2_02 vcm vcm p2 p2b vddl vss tgate
Xl_p2_03 vcm vcm p2 p2b vddl vss tgate
Xl_p2_04 vcm vcm p2 p2b vddl vss tgate
Xl_p2_05 vcm vcm p2 p2b vddl vss tgate
Xl_p2_06 vcm vcm p2 p2b vddl vss tgate
Xl_p2_07 vcm vcm p2 p2b vddl vss tgate
Xl_p2_08 vcm vcm p2 p2b vddl vss tgate
Xl_p2_09 vcm vcm p2 p2b vddl vss tgate
Xl_p2_10 vcm vcm p2 p2b vddl vss tgate
Xl_p2_11 vcm vcm p2 p2b vddl vss tgate
Xl_p2_12 vcm vcm p2 p2b vddl vss tgate
Xl_p2_13 vcm vcm p2 p2b vddl vss tgate
Xl_p2_14 vcm vcm p2 p2b vddl vss tgate
Xl_p2_15 vcm vcm p2 p2b vddl vss tgate
Xl_p2_16 vcm vcm p2 p2b vddl vss tgate
Xl_p2_17 vcm vcm p2 p2b vddl vss tgate
Xl_p2_18 vcm vcm p2 p2b vddl vss tgate
Xl_p2_19 vcm vcm p2 p2b vddl vss tgate
Xl_p2_20 vcm vcm p2 p2b vddl vss tgate
Xl_p2_21 vcm vcm p2 p2b vddl vss tgate
Xl_p2_22 vcm vcm p2 p2b vddl vss tgate
Xl_p2_23 vcm vcm p2 p2b vddl vss tgate
* 24 switches on p2d / p2db
Xl_p2d_00 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_01 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_02 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_03 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_04 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_05 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_06 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_07 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_08 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_09 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_10 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_11 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_12 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_13 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_14 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_15 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_16 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_17 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_18 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_19 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_20 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_21 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_22 vcm vcm p2d p2db vddl vss tgate
Xl_p2d_23 vcm vcm p2d p2db vddl vss tgate
* 2 ADC sampling switches on phs (their PMOS held off: phs has no complement)
Xl_phs_0 vcm vcm phs vddl vddl vss tgate
Xl_phs_1 vcm vcm phs vddl vddl vss tgate

* estimated wire load of each phase line across both stages
Cw_p1 p1 0 160f
Cw_p1b p1b 0 160f
Cw_p1d p1d 0 160f
Cw_p1db p1db 0 160f
Cw_p2 p2 0 160f
Cw_p2b p2b 0 160f
Cw_p2d p2d 0 160f
Cw_p2db p2db 0 160f
* estimated wire load of phs to the ADC
Cw_phs phs 0 50f

.include $ROOT/benches/clkgen_meas.spice
.end
