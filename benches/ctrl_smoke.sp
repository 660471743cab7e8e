ctrl_smoke: the controller logic (d_cosim) against a behavioural loop, no transistors
* What it shows: cp_rst after reset, the band search (L = 0 -> 8 -> 16), the tap scan
* over the eight taps and the move to the chosen one, lock, then drift tracking as the
* wanted band code ramps (L = 16 -> 19, one cell a step).
*
* Needs build/rtl/dotap_ctrl.vvp (see benches/ctrl_cosim.inc and rtl/README.md).
*
* The behavioural loop (B sources, all levels in units of the supply):
*   lcode   = the line's band code L, the sum of the eight cells' band codes;
*   vn      = the control voltage in the window (1 = fast end, 0 = slow end): it relaxes
*             toward 1 - (xcode - L)/wcodes with a 2 ns time constant (its R and C
*             scale with the corner), and cp_rst parks it beyond the fast end;
*             vc_hi = vn > 1, vc_lo = vn < 0;
*   selv    = the tap select; the tree's return edge lies frac(phi0 + sel/8) periods
*             after the input edge, and late = 1 when that phase is in (0, 1/2), as a
*             skew detector re-armed half a period after the input edge would say
*             (1 ns of lag for the mux and the detector).
* Expected with xcode = 20.5 -> 27, wcodes = 8.8, phi0 = 0.30: L = 16 at lock, tap 6
* (phase 0.05), final L = 19 (the first L with xcode <= L + wcodes).

.include ctrl_cosim.inc

.param xcode0=20.5 xcode1=27 wcodes=8.8 phi0=0.30
.options method=trap

Vdd vdd 0 {vdd}

* 500 MHz logic clock (4 GHz / 8), 20 ps edges, rising at 1, 3, 5 ns ...; reset released
* at 3.5 ns, between two edges.
Vclk clk_lg 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
Vrst rst_n 0 pwl(0 0 3.5n 0 3.52n {vdd})

* Wanted band code: 20.5 until 160 ns, then a ramp to 27 at 320 ns (drift).
Vx xw 0 pwl(0 {xcode0} 160n {xcode0} 320n {xcode1})

* Band code from the band outputs.
Blc lcode 0 V = (v(band0) + 2*v(band1) + 4*v(band2) + v(band3) + 2*v(band4) + 4*v(band5)
+ + v(band6) + 2*v(band7) + 4*v(band8) + v(band9) + 2*v(band10) + 4*v(band11)
+ + v(band12) + 2*v(band13) + 4*v(band14) + v(band15) + 2*v(band16) + 4*v(band17)
+ + v(band18) + 2*v(band19) + 4*v(band20) + v(band21) + 2*v(band22) + 4*v(band23)) / v(vdd)

* Control voltage in the window.
Bvt vt 0 V = v(cp_rst) > 0.5*v(vdd) ? 1.3 : max(-0.3, min(1.3, 1 - (v(xw) - v(lcode))/wcodes))
Rvn vt vn {1k*rscale}
Cvn vn 0 {2p*cscale}
Bhi vc_hi 0 V = v(vdd) * (v(vn) > 1 ? 1 : 0)
Blo vc_lo 0 V = v(vdd) * (v(vn) < 0 ? 1 : 0)

* Tap select and the skew decision.
Bsel selv 0 V = (v(s0) + 2*v(s1) + 4*v(s2)) / v(vdd)
Bph ph 0 V = (phi0 + v(selv)/8) - floor(phi0 + v(selv)/8)
Blt lt 0 V = (v(ph) > 0.01 && v(ph) < 0.5) ? 1 : 0
Rlt lt ltd {1k*rscale}
Clt ltd 0 {1p*cscale}
Blate late 0 V = v(vdd) * (v(ltd) > 0.5 ? 1 : 0)

* Main detector decision: unused by the first-cut logic.
Vlag lag 0 0

Xctrl clk_lg rst_n lag late vc_hi vc_lo band0 band1 band2 band3 band4 band5 band6 band7
+ band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20
+ band21 band22 band23 s0 s1 s2 cp_rst locked lol vdd 0 ctrl

.tran 10p 400n 0 20p

.control
run
let vh = v(vdd)[0]/2
meas tran m_cprst when v(cp_rst)=$&vh fall=1
meas tran m_band8 when v(lcode)=4 rise=1
meas tran m_band16 when v(lcode)=12 rise=1
* scan_end: sel reaching 7; with the pipelined scan (rtl/README.md) the scan itself ends
* TAP_SETTLE cycles later, when tap 7's late is recorded
meas tran m_scan_end when v(selv)=6.5 rise=1
meas tran m_lock when v(locked)=$&vh rise=1
meas tran m_l_lock find v(lcode) at=150n
meas tran m_sel_lock find v(selv) at=150n
meas tran m_l_final find v(lcode) at=399n
meas tran m_sel_final find v(selv) at=399n
meas tran m_lol_final find v(lol) at=399n
* clk_lg rises at 3 + 2n ns: n counts the edges after the release of rst_n at 3.5 ns.
let cp_rst_fall_ns = m_cprst*1e9
let cp_rst_cycles = floor((m_cprst - 3e-9)/2e-9 + 0.5)
let band8_ns = m_band8*1e9
let band16_ns = m_band16*1e9
let scan_end_ns = m_scan_end*1e9
let lock_ns = m_lock*1e9
let lock_cycles = floor((m_lock - 3e-9)/2e-9 + 0.5)
let band_at_lock = floor(m_l_lock + 0.5)
let sel_at_lock = floor(m_sel_lock + 0.5)
let band_final = floor(m_l_final + 0.5)
let sel_final = floor(m_sel_final + 0.5)
let lol_final = floor(m_lol_final/v(vdd)[0] + 0.5)
echo "cp_rst_fall_ns = $&cp_rst_fall_ns"
echo "cp_rst_cycles = $&cp_rst_cycles"
echo "band8_ns = $&band8_ns"
echo "band16_ns = $&band16_ns"
echo "scan_end_ns = $&scan_end_ns"
echo "lock_ns = $&lock_ns"
echo "lock_cycles = $&lock_cycles"
echo "band_at_lock = $&band_at_lock"
echo "sel_at_lock = $&sel_at_lock"
echo "band_final = $&band_final"
echo "sel_final = $&sel_final"
echo "lol_final = $&lol_final"
rusage time
.endc
.end
