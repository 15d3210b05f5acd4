* The clock generator's measurement, for benches/clkgen.sp and benches/clkgen4.sp (.include): the operating
* point's start, the transient and every figure that those decks' headers list.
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
