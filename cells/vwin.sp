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
*   load (vbn): its output xh swings rail to rail (the first stage alone only reaches
*   down to the tail node, about 0.3 V), then an inverter -> hi.
*   lo: pmos-input (slvt) pair on vctrl vs r40 with a pmos tail (vbp) and an nmos mirror,
*   then an nmos common-source stage (NL5) with a pmos current-source load, two
*   inverters -> lo. nmos input at the top threshold (0.49 V) and pmos input at the
*   bottom one (0.28 V) keep both tails in saturation.
*   Hysteresis: hib (= !hi, one more inverter) through RHH (40 M) into r70 and lo through
*   RHL (40 M) into r40 move the threshold by about 5 mV against the last crossing.
*
* Sizes and their reasons
*   Divider 1.4 MOhm total (x rscale): 0.5 uA. Bias RB 400 k: about 0.3 uA per branch.
*   Pairs slvt l=40n nfin=2: low Vgs at sub-uA current so the tails keep headroom; l=40n
*   for offset. Mirrors, tails and current sources rvt l=40n, 1 or 2 fins.
*   Output inverters rvt l=20n 1/1: minimum; only the controller's bridge is loaded.
*
* Measured at tt, vctrl ramped 0.20 -> 0.60 -> 0.20 V at 1 mV/ns
* (/work/runs/pfdcp/vwin_tr.sp, log vwin_tr.log; gear integration):
*   hi rises at vctrl = 0.4909 V (70.13 % of vdd), falls at 0.4818 V (68.83 %)
*   lo falls at vctrl = 0.2879 V (41.13 % of vdd), rises at 0.2766 V (39.51 %)
*   hysteresis 9.1 mV (hi) and 11.3 mV (lo); mean supply current 1.67 uA (static about
*   1.6 uA, short peaks of about 6 uA while an output switches).
*   At 10 mV/ns with trap and a 5 ps maximum step, as in the loop bench
*   (/work/runs/pfdcp/vwin_fast.sp, log vwin_fast.log): 0.5000/0.4698 V and
*   0.3006/0.2654 V (the comparators' delay of about 1 ns adds to the hysteresis).
*   Note: with trap and a very long maximum step (16 ns) the run stopped with "timestep
*   too small" at r70; with gear, or with trap at a 5 ps step, it runs.
*   Not measured: the other corners, mismatch offset.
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
