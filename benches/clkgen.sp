Beglif clkgen: phases, non-overlap, delays, complement skew, phs timing, supply current
* clk: 0/vdd, 1 MHz, 50 % duty, 2 ns edges, through 50 ohm; first rising edge at 250 ns.
* Measured on the second period (clk rises at 1.25 us, falls at 1.75 us, rises at 2.25 us), after a whole
* period that clears the operating point's start.
* Each phase output carries 12 TG gates of the matching kind plus 100 fF of wire; phs 2 + 50 fF.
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

* 12 switches on p1 / p1b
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
* 12 switches on p1d / p1db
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
* 12 switches on p2 / p2b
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
* 12 switches on p2d / p2db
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
* 2 ADC sampling switches on phs (their PMOS held off: phs has no complement)
Xl_phs_0 vcm vcm phs vddl vddl vss tgate
Xl_phs_1 vcm vcm phs vddl vddl vss tgate

* estimated wire load of each phase line across the filter
Cw_p1 p1 0 100f
Cw_p1b p1b 0 100f
Cw_p1d p1d 0 100f
Cw_p1db p1db 0 100f
Cw_p2 p2 0 100f
Cw_p2b p2b 0 100f
Cw_p2d p2d 0 100f
Cw_p2db p2db 0 100f
* estimated wire load of phs to the ADC
Cw_phs phs 0 50f

* Start in phase 2 (clk is low at t = 0), so the operating point finds the latch in one state.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0 v(phs)={vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 2.45u 0.9u
let vm = v(vdd)[0]/2
* clk falls at 1.75 us: phase 1 ends, phase 2 begins
meas tran t1_off_n when v(p1)=$&vm fall=1 from=1.6u > meas.txt
meas tran t1_off_p when v(p1b)=$&vm rise=1 from=1.6u >> meas.txt
meas tran t1d_off_n when v(p1d)=$&vm fall=1 from=1.6u >> meas.txt
meas tran t1d_off_p when v(p1db)=$&vm rise=1 from=1.6u >> meas.txt
meas tran t2_on_n when v(p2)=$&vm rise=1 from=1.6u >> meas.txt
meas tran t2_on_p when v(p2b)=$&vm fall=1 from=1.6u >> meas.txt
meas tran t2d_on_n when v(p2d)=$&vm rise=1 from=1.6u >> meas.txt
meas tran t2d_on_p when v(p2db)=$&vm fall=1 from=1.6u >> meas.txt
meas tran ths_on when v(phs)=$&vm rise=1 from=1.6u >> meas.txt
* clk rises at 2.25 us: phase 2 ends, phase 1 begins
meas tran t2_off_n when v(p2)=$&vm fall=1 from=2.1u >> meas.txt
meas tran t2_off_p when v(p2b)=$&vm rise=1 from=2.1u >> meas.txt
meas tran t2d_off_n when v(p2d)=$&vm fall=1 from=2.1u >> meas.txt
meas tran t2d_off_p when v(p2db)=$&vm rise=1 from=2.1u >> meas.txt
meas tran ths_off when v(phs)=$&vm fall=1 from=2.1u >> meas.txt
meas tran t1_on_n when v(p1)=$&vm rise=1 from=2.1u >> meas.txt
meas tran t1_on_p when v(p1b)=$&vm fall=1 from=2.1u >> meas.txt
meas tran t1d_on_n when v(p1d)=$&vm rise=1 from=2.1u >> meas.txt
meas tran t1d_on_p when v(p1db)=$&vm fall=1 from=2.1u >> meas.txt
meas tran iavg avg i(Vdd) from=1.2u to=2.2u >> meas.txt

* a pair is off when both gates are off (the later crossing), on when either is on (the earlier)
let t1_off = (t1_off_n + t1_off_p + abs(t1_off_n - t1_off_p))/2
let t1d_off = (t1d_off_n + t1d_off_p + abs(t1d_off_n - t1d_off_p))/2
let t1d_off_first = (t1d_off_n + t1d_off_p - abs(t1d_off_n - t1d_off_p))/2
let t2_on = (t2_on_n + t2_on_p - abs(t2_on_n - t2_on_p))/2
let t2d_on = (t2d_on_n + t2d_on_p - abs(t2d_on_n - t2d_on_p))/2
let t2_off = (t2_off_n + t2_off_p + abs(t2_off_n - t2_off_p))/2
let t2d_off = (t2d_off_n + t2d_off_p + abs(t2d_off_n - t2d_off_p))/2
let t2d_off_first = (t2d_off_n + t2d_off_p - abs(t2d_off_n - t2d_off_p))/2
let t1_on = (t1_on_n + t1_on_p - abs(t1_on_n - t1_on_p))/2
let t1d_on = (t1d_on_n + t1d_on_p - abs(t1d_on_n - t1d_on_p))/2

let gap_12_n_ns = 1e9*(t2_on_n - t1d_off_n)
let gap_12_p_ns = 1e9*(t2_on_p - t1d_off_p)
let gap_12_ns = 1e9*(t2_on - t1d_off)
let gap_21_n_ns = 1e9*(t1_on_n - t2d_off_n)
let gap_21_p_ns = 1e9*(t1_on_p - t2d_off_p)
let gap_21_ns = 1e9*(t1_on - t2d_off)
let span_12_ns = 1e9*(t2d_on - t1_off)
let span_21_ns = 1e9*(t1d_on - t2_off)
let dly_1_ns = 1e9*(t1d_off_n - t1_off_n)
let dly_1b_ns = 1e9*(t1d_off_p - t1_off_p)
let dly_2_ns = 1e9*(t2d_off_n - t2_off_n)
let dly_2b_ns = 1e9*(t2d_off_p - t2_off_p)
let dly_1_pair_ns = 1e9*(t1d_off_first - t1_off)
let dly_2_pair_ns = 1e9*(t2d_off_first - t2_off)
let sk = vector(8)
let sk[0] = abs(t1_off_n - t1_off_p)
let sk[1] = abs(t1d_off_n - t1d_off_p)
let sk[2] = abs(t2_on_n - t2_on_p)
let sk[3] = abs(t2d_on_n - t2d_on_p)
let sk[4] = abs(t2_off_n - t2_off_p)
let sk[5] = abs(t2d_off_n - t2d_off_p)
let sk[6] = abs(t1_on_n - t1_on_p)
let sk[7] = abs(t1d_on_n - t1d_on_p)
let skew_max_ns = 1e9*vecmax(sk)
let phs_rise_after_p2_ns = 1e9*(ths_on - t2_on_n)
let phs_fall_before_p2_ns = 1e9*(t2_off_n - ths_off)
* worst of two: min(a, b) = (a + b - |a - b|)/2, max(a, b) = (a + b + |a - b|)/2, either order
let gap_min_ns = (gap_12_ns + gap_21_ns - abs(gap_12_ns - gap_21_ns))/2
let span_max_ns = (span_12_ns + span_21_ns + abs(span_12_ns - span_21_ns))/2
let delay_min_ns = (dly_1_pair_ns + dly_2_pair_ns - abs(dly_1_pair_ns - dly_2_pair_ns))/2
let i_vdd_ua = -1e6*iavg
print gap_12_n_ns gap_12_p_ns gap_12_ns gap_21_n_ns gap_21_p_ns gap_21_ns gap_min_ns
print span_12_ns span_21_ns span_max_ns
print dly_1_ns dly_1b_ns dly_2_ns dly_2b_ns dly_1_pair_ns dly_2_pair_ns delay_min_ns
print skew_max_ns phs_rise_after_p2_ns phs_fall_before_p2_ns i_vdd_ua
.endc
.end
