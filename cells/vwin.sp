* vwin: control-voltage window monitor of the Dotap DLL.
*
* Ports: vctrl hi lo vdd vss
*   vctrl  the filter voltage (gates only: no DC load on the filter node)
*   hi     high when vctrl > 0.70*vdd (fast end of the control window)
*   lo     high when vctrl < 0.40*vdd (slow end)
*   Both full-swing CMOS outputs (to the controller through an ADC bridge).
*
* Topology
*   Divider RD1:RD2:RD3 = 0.3:0.3:0.4 of vdd gives r70 = 0.70*vdd and r40 = 0.40*vdd, so
*   the thresholds track vdd. CR70/CR40 (5 fF) hold the references against kick-back.
*   One bias branch (pmos diode NBP, RB, nmos diode NBN) gives vbp and vbn.
*   hi: nmos-input (slvt) differential pair on vctrl vs r70 with an nmos tail (vbn) and
*   a pmos mirror load, then a pmos common-source stage (NH5) with an nmos current-source
*   load (vbn): its output xh swings rail to rail (the first stage alone would not reach
*   the low rail: design intent, not measured), then an inverter -> hi.
*   lo: pmos-input (slvt) pair on vctrl vs r40 with a pmos tail (vbp) and an nmos mirror,
*   then an nmos common-source stage (NL5) with a pmos current-source load, two
*   inverters -> lo. nmos input at the top threshold and pmos input at the bottom one
*   keep both tails in saturation (design intent, not measured).
*   Hysteresis: hib (= !hi, one more inverter) through RHH (40 M) into r70 and lo through
*   RHL (40 M) into r40 move each threshold against the last crossing (measured below).
*
* Sizes and their reasons
*   Divider 1.4 MOhm total (x rscale): vdd / 1.4 MOhm = 0.5 uA at tt. Bias RB 400 k for
*   a fraction of a uA per branch (the branch currents are not measured; the total supply
*   current is, below).
*   Pairs slvt l=40n nfin=2: low Vgs at sub-uA current so the tails keep headroom; l=40n
*   for offset (mismatch offset not measured). Mirrors, tails and current sources rvt
*   l=40n, 1 or 2 fins.
*   Output inverters rvt l=20n 1/1: minimum; only the controller's bridge is loaded.
*
* Measured. Bench benches/blocks/vwin.sp, run from /work/main as
*   signoff sim DEV.toml vwin --corner <corner>
* with DEV.toml a dev config that includes signoff/dotap.limits.toml and lists
* cells = ["pfd", "cp", "vwin"], schematic = "cells/{cell}.sp" and the bench (name
* "vwin", deck "benches/blocks/vwin.sp"). vctrl ramped 0.30*vdd -> 0.80*vdd -> 0.30*vdd
* at 1 mV/ns (trap, at most 5 ps a step); thresholds where an output crosses vdd/2.
* At tt (CPU 51 s):
*   hi rises at vctrl = 0.4908 V (70.12 % of vdd), falls at 0.4819 V (68.84 %)
*   lo falls at vctrl = 0.2879 V (41.13 % of vdd), rises at 0.2766 V (39.51 %)
*   hysteresis 9.0 mV (hi) and 11.3 mV (lo); supply current 1.83 uA at vctrl = 0.55*vdd,
*   1.70 uA mean over the ramp.
*   At 10 mV/ns (trap, at most 5 ps a step, as in the loop bench): hi 0.4995 / 0.4702 V,
*   lo 0.3004 / 0.2656 V (rising / falling vctrl): from the two ramps, the comparators'
*   delay is roughly 1 ns (0.9 ns on hi rising), and it adds to the hysteresis.
*   Note: with gear and a 1 ns maximum step the slow ramp stopped at tt with "timestep
*   too small" at r70 while lo switched; with trap at a 5 ps step it runs.
* Other corners, the same bench, one run each:
*                      ss_hot        ss_cold       ff_hot        ff_cold
*   vdd (V)            0.665         0.665         0.735         0.735
*   hi rises, V        0.4652        0.4674        0.5139        0.5154
*     % of vdd         69.95         70.28         69.92         70.12
*   hi falls, V        0.4565        0.4563        0.5063        0.5069
*     % of vdd         68.65         68.62         68.88         68.96
*   lo falls, V        0.2743        0.2752        0.3014        0.3015
*     % of vdd         41.25         41.38         41.01         41.02
*   lo rises, V        0.2643        0.2615        0.2920        0.2906
*     % of vdd         39.75         39.32         39.73         39.54
*   hysteresis hi mV   8.7           11.0          7.6           8.5
*   hysteresis lo mV   10.0          13.7          9.4           10.9
*   supply 0.55vdd uA  1.70          1.07          3.52          2.48
*   supply mean uA     1.58          1.00          3.26          2.31
*   10 mV/ns hi r/f V  0.474/0.445   0.480/0.440   0.520/0.499   0.523/0.497
*   10 mV/ns lo f/r V  0.287/0.254   0.293/0.246   0.310/0.285   0.312/0.281
*   CPU s              68            80            66            79
*   Not measured: mismatch offset (delvtrand), supply ripple.
*
* Devices: 24 transistors, 6 resistors, 2 capacitors.
.subckt vwin vctrl hi lo vdd vss
* --- thresholds: divider 0.3 : 0.3 : 0.4 of vdd ---
RD1 vdd r70 {420k*rscale}
RD2 r70 r40 {420k*rscale}
RD3 r40 vss {560k*rscale}
CR70 r70 vss {5f*cscale}
CR40 r40 vss {5f*cscale}
* --- shared bias: pmos diode, resistor, nmos diode ---
NBP vbp vbp vdd vdd pmos_rvt l=40n nfin=1
RB vbp vbn {400k*rscale}
NBN vbn vbn vss vss nmos_rvt l=40n nfin=1
* --- hi: nmos-input comparator (vctrl vs r70), pmos mirror load, pmos CS second stage ---
NHT sh vbn vss vss nmos_rvt l=40n nfin=1
NH1 oh1 vctrl sh vss nmos_slvt l=40n nfin=2
NH2 oh2 r70 sh vss nmos_slvt l=40n nfin=2
NH3 oh1 oh1 vdd vdd pmos_rvt l=40n nfin=2
NH4 oh2 oh1 vdd vdd pmos_rvt l=40n nfin=2
NH5 xh oh2 vdd vdd pmos_rvt l=20n nfin=1
NH6 xh vbn vss vss nmos_rvt l=40n nfin=1
* xh high when vctrl < r70
NH7 hi xh vdd vdd pmos_rvt l=20n nfin=1
NH8 hi xh vss vss nmos_rvt l=20n nfin=1
NH9 hib hi vdd vdd pmos_rvt l=20n nfin=1
NH10 hib hi vss vss nmos_rvt l=20n nfin=1
RHH hib r70 {40meg*rscale}
* --- lo: pmos-input comparator (vctrl vs r40), nmos mirror load, nmos CS second stage ---
NLT sl vbp vdd vdd pmos_rvt l=40n nfin=1
NL1 ol1 vctrl sl vdd pmos_slvt l=40n nfin=2
NL2 ol2 r40 sl vdd pmos_slvt l=40n nfin=2
NL3 ol1 ol1 vss vss nmos_rvt l=40n nfin=2
NL4 ol2 ol1 vss vss nmos_rvt l=40n nfin=2
NL5 yl ol2 vss vss nmos_rvt l=20n nfin=1
NL6 yl vbp vdd vdd pmos_rvt l=40n nfin=1
* yl high when vctrl < r40
NL7 lob yl vdd vdd pmos_rvt l=20n nfin=1
NL8 lob yl vss vss nmos_rvt l=20n nfin=1
NL9 lo lob vdd vdd pmos_rvt l=20n nfin=1
NL10 lo lob vss vss nmos_rvt l=20n nfin=1
RHL lo r40 {40meg*rscale}
Cn_r70 r70 vss {cnet}
Cn_r40 r40 vss {cnet}
Cn_vbp vbp vss {cnet}
Cn_vbn vbn vss {cnet}
Cn_sh sh vss {cnet}
Cn_oh1 oh1 vss {cnet}
Cn_oh2 oh2 vss {cnet}
Cn_xh xh vss {cnet}
Cn_hib hib vss {cnet}
Cn_sl sl vss {cnet}
Cn_ol1 ol1 vss {cnet}
Cn_ol2 ol2 vss {cnet}
Cn_yl yl vss {cnet}
Cn_lob lob vss {cnet}
.ends vwin
