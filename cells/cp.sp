* cp: cascoded charge pump of the Dotap DLL.
*
* Ports: up dn rst vctrl vdd vss   (subcircuit parameter icp, default 20u)
*   up     high: source the pump current into vctrl (from the pfd)
*   dn     high: sink the pump current from vctrl (from the pfd)
*   rst    high: vctrl parked at vdd (minimum delay) with both pump currents off
*   vctrl  the filter node; the filter capacitor is an ideal element at the level above
*
* Topology
*   Reference: RREF from vdd into a self-biased (Sooch) cascode mirror: RREF -> gnc, RBN
*   from gnc to gn, then the stack NCR (gate gnc) / NMR (gate gn) / NSR (on-switch
*   replica) to vss. The main devices' drain-source voltage is set by the drop on RBN, so
*   they may sit below saturation: the reference replicates the same stack, switch
*   included, and the cascode holds the output main device at the same bias. An nmos copy
*   branch (NCC/NMC/NSC) sinks the same current from the pmos self-biased reference (NPSR
*   switch replica / NPMR / NPCR, RBP from gp to gpc).
*   Output branches: vdd - NPSW (switch, gate upb) - NPM (gp) - NPC (gpc) - vctrl and
*   vctrl - NNC (gnc) - NNM (gn) - NNSW (switch, gate dnsw) - vss: switches at the rail
*   (source) side, so vctrl only sees the cascodes' drains (no switch charge injection
*   into vctrl), and the cascodes give the output impedance.
*   Switch drive: upb = NAND2(up, rstb), dnb = NAND2(dn, rstb), dnsw = INV(dnb): the
*   same gate on both sides, so up and dn present alike loads to the pfd; rst gates both
*   currents off and turns on NPRS (pull-up of vctrl to vdd).
*
* Runs. Every figure below is from the bench benches/blocks/cp.sp, run from /work/main as
*   signoff sim DEV.toml cp --corner <corner>
* with DEV.toml a dev config that includes signoff/dotap.limits.toml and lists
* cells = ["pfd", "cp", "vwin"], schematic = "cells/{cell}.sp" and the bench (name "cp",
* deck "benches/blocks/cp.sp"). DC figures: inputs from sources, vctrl held by a source,
* one switch on at a time. Charge figures: the real pfd (cells/pfd.sp) drives the pump,
* vctrl held by a source, 4 GHz (and 2 GHz) ideal inputs with 18.75 ps 0-100 % edges.
* At tt the bench took 197 s of CPU.
*
* Setting the current
*   RREF = 0.40 V / icp, RBN = 0.05 V / icp, RBP = 0.04 V / icp (all x rscale). The
*   reference current is (vdd - V(gnc)) / RREF, so it follows 1/rscale and vdd; V(gnc) and
*   the main devices' drain-source voltages are not measured. The pump current is not
*   proportional to icp: measured at tt, rst low, one switch on (uA):
*     icp     Iup@0.45vdd  Idn@0.45vdd  Iup@0.55vdd  Idn@0.55vdd  supply, switches off
*     10u     10.95        10.76        10.89        10.79        21.5
*     15u     15.71        15.46        15.62        15.52        30.9
*     20u     20.16        19.88        20.02        19.97        39.7
*     30u     28.26        28.02        28.01        28.17        56.0
*     40u     35.47        35.37        35.08        35.59        70.7
*   mismatch 2(Iup-Idn)/(Iup+Idn) over the window 0.40 .. 0.70*vdd at tt:
*     10u +2.23 .. -0.92 %, 15u +2.10 .. -1.84 %, 20u +1.93 .. -2.82 %,
*     30u +1.55 .. -4.99 %, 40u +1.09 .. -7.39 % (Iup 33.27 uA at 0.70*vdd against
*     35.60 uA at 0.40*vdd: the up side runs out of headroom at the top of the window).
*   For more than 30 uA, doubling the fins of NPM/NPC/NNM/NNC and of the references is
*   the intended remedy (not measured).
* Derivation of the pump current (cells/dotap.sp uses icp = 20u, cf = 112f)
*   First-order loop: g = I*|K|/CF per input cycle, f_bw = g*f_in/(2*pi); 100 MHz at
*   4.0 GHz and 50 MHz at 2.0 GHz both need g = 0.157. The largest icp whose up/down
*   mismatch stays within 3 % over the window is 20u (table above), which keeps the static
*   phase error from the pump (mismatch x t_on) near 1 ps; so I = 20.0 uA (mean of Iup and
*   Idn at 0.45*vdd, near the 4.0 GHz lock point). The measured line gain at the 4.0 GHz
*   lock point, K = -877.6 ps/V (line bench at tt), then sets CF = I*|K|/g = 111.8 fF, and
*   cf = 112f. At 2.0 GHz the line gain at its lock point is -1765 ps/V, so the same I and
*   CF give g = 0.315 and 100 MHz, twice the 50 MHz asked; cells/dotap.sp's header gives
*   the numbers and what would close the gap.
*
* Sizes and their reasons
*   NPM/NPC/NNM/NNC and the reference copies: slvt, l=40n, nfin=16. The window leaves the
*   up side only vdd - 0.70*vdd (0.21 V at tt) for switch + source + cascode: 16 fins keep
*   them near weak inversion at 20 uA, where a cascode saturates with little headroom;
*   l=40n for output resistance (design intent; Vgs and the gain over smaller or lvt
*   devices are not measured; the measured result is the Iup droop in the table above).
*   Switches rvt l=20n nfin=8, replicated in the references; rvt for low off-leakage (the
*   switches' drop is not measured; the idle leakage into vctrl is, below).
*   RBN 2.5 k, RBP 2.0 k (at 20u): the pmos side gets the smaller drop since its
*   headroom is the smaller (design intent; the drops are not measured).
*   Switch drivers: NUC (up's pmos in the up NAND) 1 fin and the dnsw inverter 2/3 fins:
*   meant to hold the up switch on a little longer than the dn switch, against the dn
*   stack's larger tail charge (its internal nodes drift while it is off and refill from
*   vctrl after turn-off). A fixed design skew, not a trim. The switch-on times are not
*   measured; its net effect is inside the charge figures below.
*   NPRS rvt nfin=8: with rst high, 192.8 uA into vctrl at 0.55*vdd; parks {200f*cscale}
*   from 0 V to 90 % of vdd in 0.746 ns and to 99 % in 1.226 ns after rst rises (tt).
*   With rst, up and dn all high at vctrl = vdd the current into vctrl is -0.14 nA: rst
*   gates the pump currents off.
*
* Measured at tt, icp = 20u (DC, one switch on)
*   vctrl/vdd     0.40    0.45    0.50    0.55    0.60    0.65    0.70
*   Iup (uA)      20.21   20.16   20.09   20.02   19.91   19.77   19.52
*   Idn (uA)      19.82   19.88   19.93   19.97   20.01   20.04   20.07
*   mismatch (%)  +1.93   +1.36   +0.81   +0.21   -0.48   -1.40   -2.82
*   idle leakage into vctrl (up = dn = rst = 0), pA:
*                 140     130     120     110     101     92      83
*   supply current 39.7 uA with both switches off (the two reference branches).
*
* Static phase error, pfd + cp at tt, icp = 20u
*   net charge into vctrl per cycle at zero offset (ref and fb coincident), vctrl held:
*     vctrl/vdd            0.40      0.55      0.70
*     4 GHz  Q (fC)        +0.0222   +0.0151   +0.0093
*            e_s = Q/Icp   +1.11     +0.76     +0.47 ps
*            lock offset   -1.06     -0.72     -0.45 ps  (t(fb) - t(ref) where the net
*                          charge is zero, from the charges at 0 and +2 ps offset)
*     2 GHz  Q (fC)        +0.0150   +0.0082   +0.0026
*            e_s = Q/Icp   +0.75     +0.41     +0.13 ps
*   Q includes the pump mismatch, the stacks' tail charge, the leakage and the detector's
*   own -0.27 ps (cells/pfd.sp): these are not measured apart. Up wins, so the loop
*   settles with dn that much longer: the fb edge (p8) ahead of ref (p0) by about e_s.
*   For scale (arithmetic on the figures above, not a separate run): mismatch through t_on,
*   (+1.93 .. -2.82 %) * 37.3 ps = +0.72 .. -1.05 ps; leakage, 140 pA * 250 ps / 20 uA =
*   0.002 ps.
* Other corners, icp = 20u, the same bench, one run each ("n.c.": that operating point
* did not converge in the run, so the figure is not measured):
*                    ss_hot    ss_cold   ff_hot    ff_cold
*   Iup@0.40vdd uA   16.06     n.c.      28.65     27.04
*   Idn@0.40vdd uA   15.57     14.83     27.70     26.57
*   Iup@0.45vdd uA   16.00     15.01     28.56     26.98
*   Idn@0.45vdd uA   15.64     14.87     27.80     26.64
*   Iup@0.55vdd uA   15.83     n.c.      28.29     26.81
*   Idn@0.55vdd uA   15.73     14.94     27.95     26.75
*   Iup@0.70vdd uA   15.07     14.57     27.22     26.30
*   Idn@0.70vdd uA   15.83     15.01     28.10     26.87
*   mism. 0.40vdd %  +3.11     n.c.      +3.40     +1.75
*   mism. 0.55vdd %  +0.63     n.c.      +1.24     +0.25
*   mism. 0.70vdd %  -4.88     -3.00     -3.20     -2.13
*   supply, off uA   31.2      29.7      55.4      53.2
*   leak 0.40vdd pA  4623      21        7249      28
*   leak 0.70vdd pA  3692      8         5260      1
*   park current uA  120.6     n.c.      255.6     288.7
*   park 90 % ps     1295      1131      513       453
*   park 99 % ps     2144      1831      864       752
*   4G Q 0.40vdd fC  +0.0557   n.c.      +0.0479   +0.0136
*   4G Q 0.55vdd fC  +0.0451   +0.0141   +0.0377   +0.0068
*   4G Q 0.70vdd fC  +0.0295   +0.0079   +0.0274   +0.0022
*   4G e_s 0.40 ps   +3.52     n.c.      +1.70     +0.51
*   4G e_s 0.55 ps   +2.85     n.c.      +1.34     +0.25
*   4G e_s 0.70 ps   +1.91     +0.54     +0.99     +0.08
*   4G lock 0.40 ps  -3.30     n.c.      -1.62     -0.49
*   4G lock 0.55 ps  -2.68     -0.89     -1.28     -0.25
*   4G lock 0.70 ps  -1.79     -0.51     -0.94     -0.08
*   2G e_s 0.40 ps   +3.05     n.c.      +1.48     +0.26
*   2G e_s 0.55 ps   +2.38     n.c.      +1.12     +0.02
*   2G e_s 0.70 ps   +1.37     +0.14     +0.72     -0.12
*   CPU s            159       621       145       166
*   Where "n.c." stands, some DC operating points and the initial points of the charge
*   runs did not converge (ngspice: "Transient op failed"); those figures are not
*   measured. Hot, the leakage into vctrl is some nA: leakage e_s = I_leak * 250 ps / Icp
*   is 0.06 ps at ff_hot (7.2 nA, 28 uA; arithmetic). e_s is largest at ss_hot (+3.5 ps
*   at 0.40*vdd, 4 GHz).
*   Not measured: supply ripple, device mismatch (delvtrand).
*
* Devices: 28 transistors, 3 resistors.
.subckt cp up dn rst vctrl vdd vss params: icp=20u
* --- reference: Rref sets the current; self-biased (Sooch) cascode mirrors ---
RREF vdd gnc {(0.40/icp)*rscale}
RBN gnc gn {(0.05/icp)*rscale}
NCR gn gnc xr1 vss nmos_slvt l=40n nfin=16
NMR xr1 gn xr2 vss nmos_slvt l=40n nfin=16
NSR xr2 vdd vss vss nmos_rvt l=20n nfin=8
* nmos copy branch sinks the pmos reference
NCC gpc gnc xc1 vss nmos_slvt l=40n nfin=16
NMC xc1 gn xc2 vss nmos_slvt l=40n nfin=16
NSC xc2 vdd vss vss nmos_rvt l=20n nfin=8
RBP gp gpc {(0.04/icp)*rscale}
NPCR gp gpc yr1 vdd pmos_slvt l=40n nfin=16
NPMR yr1 gp yr2 vdd pmos_slvt l=40n nfin=16
NPSR yr2 vss vdd vdd pmos_rvt l=20n nfin=8
* --- output branches, switches at the rail (source) side ---
NPSW yu2 upb vdd vdd pmos_rvt l=20n nfin=8
NPM yu1 gp yu2 vdd pmos_slvt l=40n nfin=16
NPC vctrl gpc yu1 vdd pmos_slvt l=40n nfin=16
NNC vctrl gnc xd1 vss nmos_slvt l=40n nfin=16
NNM xd1 gn xd2 vss nmos_slvt l=40n nfin=16
NNSW xd2 dnsw vss vss nmos_rvt l=20n nfin=8
* --- switch drive: upb = !(up & !rst), dnsw = dn & !rst ---
NRIP rstb rst vdd vdd pmos_rvt l=20n nfin=1
NRIN rstb rst vss vss nmos_rvt l=20n nfin=1
* NAND2(up, rstb) -> upb
NUA upb up nua vss nmos_rvt l=20n nfin=2
NUB nua rstb vss vss nmos_rvt l=20n nfin=2
NUC upb up vdd vdd pmos_rvt l=20n nfin=1
NUD upb rstb vdd vdd pmos_rvt l=20n nfin=2
* NAND2(dn, rstb) -> dnb (same gate as the up side), then INV -> dnsw
NDA dnb dn nda vss nmos_rvt l=20n nfin=2
NDB nda rstb vss vss nmos_rvt l=20n nfin=2
NDC dnb dn vdd vdd pmos_rvt l=20n nfin=2
NDD dnb rstb vdd vdd pmos_rvt l=20n nfin=2
NDIP dnsw dnb vdd vdd pmos_rvt l=20n nfin=2
NDIN dnsw dnb vss vss nmos_rvt l=20n nfin=3
* --- rst: park vctrl at vdd ---
NPRS vctrl rstb vdd vdd pmos_rvt l=20n nfin=8
Cn_gnc gnc vss {cnet}
Cn_gn gn vss {cnet}
Cn_xr1 xr1 vss {cnet}
Cn_xr2 xr2 vss {cnet}
Cn_gpc gpc vss {cnet}
Cn_xc1 xc1 vss {cnet}
Cn_xc2 xc2 vss {cnet}
Cn_gp gp vss {cnet}
Cn_yr1 yr1 vss {cnet}
Cn_yr2 yr2 vss {cnet}
Cn_yu2 yu2 vss {cnet}
Cn_yu1 yu1 vss {cnet}
Cn_xd1 xd1 vss {cnet}
Cn_xd2 xd2 vss {cnet}
Cn_upb upb vss {cnet}
Cn_dnsw dnsw vss {cnet}
Cn_rstb rstb vss {cnet}
Cn_nua nua vss {cnet}
Cn_dnb dnb vss {cnet}
Cn_nda nda vss {cnet}
.ends cp
