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
*   replica) to vss. The main devices' drain-source voltage is set by the drop on RBN
*   (about 50 mV), so they may sit below saturation: the reference replicates the same
*   stack, switch included, and the cascode holds the output main device at the same
*   bias. An nmos copy branch (NCC/NMC/NSC) sinks the same current from the pmos
*   self-biased reference (NPSR switch replica / NPMR / NPCR, RBP from gp to gpc, about
*   40 mV).
*   Output branches: vdd - NPSW (switch, gate upb) - NPM (gp) - NPC (gpc) - vctrl and
*   vctrl - NNC (gnc) - NNM (gn) - NNSW (switch, gate dnsw) - vss: switches at the rail
*   (source) side, so vctrl only sees the cascodes' drains (no switch charge injection
*   into vctrl), and the cascodes give the output impedance.
*   Switch drive: upb = NAND2(up, rstb), dnb = NAND2(dn, rstb), dnsw = INV(dnb): the
*   same gate on both sides, so up and dn present alike loads to the pfd; rst gates both
*   currents off and turns on NPRS (pull-up of vctrl to vdd).
*
* Setting the current (the lead sets icp from the measured line gain)
*   RREF = 0.40 V / icp and RBN = 0.05 V / icp, RBP = 0.04 V / icp (all x rscale):
*   I = (vdd - V(gnc)) / RREF, V(gnc) about 0.30 V at 20 uA, so I is roughly icp; it
*   follows 1/rscale and vdd - 0.3 V. Measured at tt (/work/runs/pfdcp/cp_dc.sp, log
*   cp_dc.log, mismatch by cp_dc_post.py): icp = 10u -> 10.9 uA, 20u -> 20.0 uA,
*   40u -> 35.5 uA (at vctrl = 0.385 V). Above about 30 uA the 16-fin devices leave weak
*   inversion and the up side loses headroom at the top of the window (-7.4 % at 0.49 V
*   for icp = 40u): for more than 30 uA also double the fins of NPM/NPC/NNM/NNC and of
*   the references (not measured).
*
* Sizes and their reasons
*   NPM/NPC/NNM/NNC and the reference copies: slvt, l=40n, nfin=16. The window leaves the
*   up side only 0.21 V (vdd - 0.49 V) for switch + source + cascode: 16 fins at 20 uA
*   keep them near weak inversion (Vgs about 0.25 V), where a cascode saturates with
*   about 0.1 V; l=40n for output resistance. A first trial with lvt, 8 fins (Vgs 0.33 V)
*   lost 8 % of Iup at vctrl = 0.49 V (same bench, earlier version).
*   Switches rvt l=20n nfin=8: about 15 mV drop at 20 uA, replicated in the references;
*   rvt for low off-leakage (about 16 pA a fin, /work/runs/pfdcp/dev1.sp).
*   RBN 2.5 k, RBP 2.0 k (at 20u): main-device Vds of about 60 mV (nmos) and 65 mV
*   (pmos); the pmos side gets the smaller drop since its headroom is the smaller.
*   Switch drivers: NUC (up's pmos in the up NAND) 1 fin and the dnsw inverter 2/3 fins:
*   the dn stack's tail charge (its internal nodes drift while it is off and refill from
*   vctrl after turn-off) is larger than the up stack's, so the up switch is held on
*   about 8 ps longer than the dn switch (42.8 vs 34.5 ps at t_on = 37.4 ps, tt,
*   /work/runs/pfdcp/cp_probe.sp with these sizes). This is a fixed design skew, not a
*   trim; its balance moves with corner and frequency (below).
*   NPRS rvt nfin=4: 190 uA at vctrl = 0.385 V with rst high; parks 200 fF from 0 V to
*   90 % of vdd in 0.73 ns and to 99 % in 1.21 ns at tt (cp_dc.sp).
*
* Measured at tt (/work/runs/pfdcp/cp_dc.sp, DC, switches held on; log cp_dc.log)
*   vctrl (V)     0.28    0.35    0.385   0.42    0.49
*   Iup (uA)      20.21   20.09   20.02   19.91   19.52
*   Idn (uA)      19.82   19.93   19.97   20.01   20.07
*   mismatch (%)  +1.93   +0.81   +0.21   -0.48   -2.82     2(Iup-Idn)/(Iup+Idn)
*   idle leakage into vctrl (up = dn = rst = 0): +140 pA at 0.28 V to +83 pA at 0.49 V.
*   supply current 39.7 uA (two reference branches; the output branches only when on).
*
* Static phase error, pfd + cp at tt, each source with its number
*   pump mismatch: e_s = (dI/I) * t_on = (+1.93 .. -2.82 %) * 37.3 ps = +0.72 .. -1.05 ps.
*   leakage: e_s = I_leak * T / I = 140 pA * 250 ps / 20 uA = 0.002 ps (0.004 ps at 2 GHz).
*   charge sharing / switch feedthrough: the switches sit at the rails, so no switch
*   charge reaches vctrl directly; what remains is the stacks' tail charge, balanced by
*   the driver skew above. It is not measured apart: it is inside the net figure below.
*   net charge per cycle at zero phase error, real pfd driving the pump, vctrl held by a
*   source (/work/runs/pfdcp/cp_tr.sp, log cp_tr.log; positive = net charge into vctrl):
*     4 GHz: +0.0223 fC (0.28 V), +0.0152 fC (0.385 V), +0.0089 fC (0.49 V)
*            -> e_s = Q / I = +1.12, +0.76, +0.44 ps
*     2 GHz: +0.0152, +0.0085, +0.0023 fC -> e_s = +0.76, +0.43, +0.12 ps
*   (includes mismatch, tail charge and the detector's -0.27 ps). Up wins, so the loop
*   settles with dn that much longer: the fb edge (p8) ahead of ref (p0) by about e_s.
*   Not measured: the other corners, supply ripple, device mismatch (delvtrand).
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
