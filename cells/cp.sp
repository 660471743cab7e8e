* cp: cascoded charge pump of the Dotap DLL, its current a multiple of the line's bias current.
*
* Ports: up dn rst vctrl vbp vdd vss   (subcircuit parameter m, default 8)
*   up     high: source the pump current into vctrl (from the pfd)
*   dn     high: sink the pump current from vctrl (from the pfd)
*   rst    high: vctrl parked just above the control window's fast end (about 0.72*vdd,
*          the line's least delay in the window) with both pump currents off
*   vctrl  the filter node; the filter capacitor is an ideal element at the level above
*   vbp    the bias's pmos diode gate (cells/bias.sp, NB2's gate): the pump's reference
*          mirrors the bias's reference current Iref, so each pump current is about m x Iref
*   m      fins of the reference source NREF (NB2 has one)
*
* Why the current follows Iref
*   The loop gain per input cycle is g = I*|K|/CF (K = dD/dvctrl, the line gain;
*   "The delay-locked loop's equations"). The line's delay is about D_fix + beta/Iref, so
*   |K| falls as Iref rises along the window; with a fixed pump current (the earlier RREF
*   from vdd) g followed |K| alone. A pump current proportional to Iref makes g follow
*   |K|*Iref instead (design intent; how far that holds is the arithmetic at the end of this
*   header, from the line bench).
*
* Topology
*   Reference: NREF (pmos, source vdd, gate vbp) sources m x Iref into a self-biased (Sooch)
*   cascode mirror: NREF -> gnc, RBN from gnc to gn, then the stack NCR (gate gnc) / NMR
*   (gate gn) / NSR (on-switch replica) to vss. The main devices' drain-source voltage is set
*   by the drop on RBN, so they may sit below saturation: the reference replicates the same
*   stack, switch included, and the cascode holds the output main device at the same bias.
*   An nmos copy branch (NCC/NMC/NSC) sinks the same current from the pmos self-biased
*   reference (NPSR switch replica / NPMR / NPCR, RBP from gp to gpc).
*   Gate decoupling: CGP (gp) and CGPC (gpc) to vdd, CGN (gn) and CGNC (gnc) to vss.
*   Output branches: vdd - NPSW (switch, gate upb) - NPM (gp) - NPC (gpc) - vctrl and
*   vctrl - NNC (gnc) - NNM (gn) - NNSW (switch, gate dnsw) - vss: switches at the rail
*   (source) side, so vctrl only sees the cascodes' drains (no switch charge injection
*   into vctrl), and the cascodes give the output impedance.
*   Switch drive: upb = NAND2(up, rstb), dnb = NAND2(dn, rstb), dnsw = INV(dnb): the
*   same gate on both sides, so up and dn present alike loads to the pfd; rst gates both
*   currents off and turns on the park divider: NPRS (pmos switch from vdd) and RPK1 above
*   vctrl, RPK2 and NNRS (nmos switch to vss) below it.
*
* Runs. Every figure below is from the bench benches/blocks/cp.sp (its header lists what it
* prints), run from the project's root as
*   signoff sim benches/blocks/blocks.toml cp --corner <corner> --out build/cp_<corner>
* one run per corner. The bench gives the pump its own bias generator (cells/bias.sp) on
* the same vctrl, so the pump current follows vctrl as in the IP. DC figures: inputs from
* sources, vctrl held by a source, one switch on at a time, from dc sweeps of vctrl.
* Charge figures: the real pfd (cells/pfd.sp) drives the pump, vctrl held by a source,
* 4 GHz (and 2 GHz) ideal inputs with 18.75 ps 0-100 % edges. failed_runs = 0 at every
* corner: every DC sweep and transient ran to its end (no "n.c." below).
* One run took 423 to 440 s on one core of a quiet machine (ngspice rusage; the shell's
* user time agreed within 2 s; 235 thousand time points) before the park divider was
* added; the runs of this cell, with eleven simulations sharing the machine's 8 cores,
* took 1099 to 1138 s of elapsed time. Every figure below is from the runs of this cell.
*
* Sizes and their reasons
*   NREF  slvt, l=80n, nfin={m}: the same flavour and length as the bias's diode NB2, so
*     that the mirror ratio is the fin ratio m:1. Measured (I/Iref) = (Iup + Idn)/2/Iref at
*     m = 8: 8.28 at 0.40*vdd to 7.79 at 0.70*vdd (tt); 8.20 .. 8.55 at 0.40*vdd and
*     7.73 .. 7.96 at 0.70*vdd over the corners. The ratio falls along the window because
*     NREF's drain-source voltage vdd - V(gnc) falls (442 to 355 mV at tt) while NB2's is
*     its own vsg (0.33 to 0.41 V, cells/bias.sp's header): NREF sees more drain voltage
*     at the slow end.
*   m = 8: the design point, about 24 uA at 0.50*vdd at tt (24.53 / 24.70 uA, Iref
*     3.02 uA). m = 6 and 10 were measured at every corner with the same bench (table
*     below): m = 10 leaves the mismatch window (-3.83 % at 0.70*vdd at ss_hot, -3.26 % at
*     ff_hot); m = 6 raises e_s at 4 GHz to +2.41 ps (0.40*vdd, ss_hot). m = 8 holds both.
*   NMR/NMC/NNM and NPMR/NPM (the main devices): slvt, l=80n, nfin=64 (NPM 63);
*   NCR/NCC/NNC and NPCR/NPC (the cascodes): slvt, l=40n, nfin=64.
*     Why 64 fins: the current now spans about 2.2x along the window and reaches 37 uA at
*     0.70*vdd at tt and 54 uA at ff_hot, where the up side has only vdd - 0.70*vdd
*     (0.21 V at tt, 0.20 V at ss) for switch + main + cascode: 64 fins keep the pmos stack
*     in weak inversion, where the cascode holds with little drain voltage (design intent;
*     the inversion level is not measured). Measured: NPC's source-drain voltage at
*     0.70*vdd is 54 to 65 mV over the corners (vsd_npc_v70_mv), and the mismatch stays
*     within +1.73 .. -2.56 % over the window at every corner (tables below).
*     With 16 fins (the earlier size) and with 32 fins, the up current drooped at the top
*     of the window beyond -3 % of mismatch at the hot corners in sizing runs (scratch
*     decks outside the project; not bench figures).
*     Why l=80n for the main devices and 40n for the cascodes: the longer main device gives
*     the mirror a higher output resistance (less Iup excess at the bottom of the window);
*     a longer cascode needs more gate drive and took the up side's headroom at the top
*     (sizing runs, not bench figures).
*     Why the nmos side as large as the pmos side: the two stacks' internal nodes (yu1, yu2;
*     xd1, xd2) discharge into / charge from vctrl after their switch opens; alike stacks
*     give alike tail charges (design intent; the net effect is in the charge figures).
*     NPM 63 fins against NPMR's 64: a fixed skew of -1.6 % on Iup that centres the
*     mismatch over the window (the pmos output's conductance keeps Iup high at the slow end,
*     and the nmos copy branch's drain, at gpc, sits higher than the nmos reference's, at gn).
*     A fixed design skew, not a trim.
*   RBN, RBP  3 kOhm each (x rscale), fixed: 72 mV at the nominal 24 uA. Their drop sets the
*     main devices' drain-source voltage (the cascodes' headroom is what is left): at tt NPM
*     has 87 mV at 0.40*vdd and 132 mV at 0.70*vdd, NNM 79 and 138 mV, as the current spans
*     18.5 to 37.8 uA. A larger drop would take NPC's headroom at the top (59 mV there at tt).
*   Switches: NPSW rvt l=20n nfin=16 (replica NPSR); NNSW rvt l=20n nfin=23 (replicas NSR,
*     NSC); rvt for low off-leakage. Drops at tt: up switch 9 mV (0.40*vdd) to 19 mV
*     (0.70*vdd), dn switch 5 to 10 mV; at most 23 mV (ff_hot). The dn switch is wider than
*     the up switch: its gate-drain and junction charge, drawn from vctrl through the dn
*     stack after each pulse, is meant to balance the up stack's larger tail charge (design
*     intent; the parts are not measured apart). Its size, 23 fins, was set from the charge
*     figures: it centres e_s at 4 GHz over the corners (+1.88 .. -1.58 ps, below).
*   Gate decoupling CGP, CGPC, CGN, CGNC: 20 fF each (x cscale). The output devices'
*     gate-source capacitance kicks the mirror gates each time a switch toggles, and the
*     reference holds them with a few tens of uA only; without the capacitors e_s was
*     several ps (sizing runs, not bench figures). 80 fF in all, next to the 112 fF of CF.
*   Switch drivers: NUC (up's pmos in the up NAND) 3 fins, the other NAND devices 2, the dnsw
*     inverter 2/3 fins. NUC sets when the up switch turns off: at 3 fins the two switch
*     gates' on-times are alike, 34.66 ps (upb below vdd/2) and 34.39 ps (dnsw above vdd/2)
*     at 4 GHz, 0.55*vdd, tt; within 0.61 ps at every corner (wsw_up_ps, wsw_dn_ps).
*   Park divider: RPK1 3.8 kOhm and RPK2 10.5 kOhm (x rscale, so the ratio holds at every
*     corner), NPRS rvt nfin=16 from vdd (gate rstb) and NNRS rvt nfin=8 to vss (gate rst).
*     Why a divider and not a pull-up to vdd (the first cut's NPRS alone): the controller
*     starts the loop from the park, and from vdd the line sits where its delay hardly
*     follows vctrl (band 0 at ss_hot: 198.8 ps at vdd, 216.3 ps at 0.70*vdd, line bench
*     figures at vdd and at the window's fast end): at ss_hot the loop took about 9 ns to
*     come down to the window (loop bench at ss_hot, 4.0 GHz, with the pull-up; the
*     controller then stepped the band down twice and locked 45.5 ns after the release).
*     Parked at the fast end, the loop starts inside the steep part of the tuning curve.
*     The park sits a little above 0.70*vdd, so that vc_hi reads 1 while parked at most
*     corners, and the switches' drop is inside the ratio: park_frac below. The divider
*     draws about 47 uA from vdd while rst is high, and nothing otherwise (both switches
*     off; their leakage is in the leakage figures). R1 || R2 = 2.8 kOhm with the IP's CF of
*     112 fF (x cscale) gives a time constant of about 0.35 to 0.5 ns (the bench's park
*     figures below are on 200 fF, so about 1.8 times as long): the controller's park scan
*     reads its first probe 1.5 logic cycles after it parks.
*     rst gates the pump currents off: with rst high, the current into vctrl with up and
*     dn high less that with them low is 0.2 pA or less at every corner (irst_gate_na).
*   Every local net carries {cnet} to vss (the ports are loaded by the level above).
*
* Measured at tt, m = 8 (DC, one switch on)
*   vctrl/vdd        0.40    0.45    0.50    0.55    0.60    0.65    0.70
*   Iref (uA)       2.229   2.605   3.019   3.459   3.915   4.370   4.797
*   Iup (uA)        18.46   21.37   24.53   27.83   31.14   34.31   37.00
*   Idn (uA)        18.46   21.46   24.70   28.07   31.47   34.78   37.79
*   I/Iref           8.28    8.22    8.15    8.08    8.00    7.91    7.79
*   mismatch (%)    -0.04   -0.40   -0.66   -0.86   -1.05   -1.33   -2.10
*   Idn at 0.95*vdd (the start of acquisition from the park): 45.04 uA.
*   idle leakage into vctrl (up = dn = rst = 0; the bias's gate and the park divider's
*   off switches included): 158 pA at 0.40*vdd, 100 pA at 0.55*vdd, 6 pA at 0.70*vdd.
*   supply current 56.0 uA with both switches off at 0.55*vdd (NREF's m x Iref and the
*   nmos copy branch).
*   park: vctrl held at 0.723*vdd; from 0 V on {200f*cscale} to 90 % of that in 1486 ps and
*   to 99 % in 3049 ps after rst rises; 38.7 uA into vctrl at 0.55*vdd with rst high.
*
* m = 6 and m = 10, the same run (tt)
*   vctrl/vdd        0.40    0.45    0.50    0.55    0.60    0.65    0.70
*   m = 6  Iup (uA) 13.99   16.20   18.60   21.12   23.67   26.15   28.35
*          Idn (uA) 13.94   16.21   18.69   21.27   23.90   26.47   28.83
*          I/Iref   6.26    6.22    6.18    6.13    6.08    6.02    5.96
*          mism. % +0.41   -0.07   -0.44   -0.72   -0.95   -1.21   -1.66
*   m = 10 Iup (uA) 22.88   26.49   30.38   34.41   38.42   42.14   45.08
*          Idn (uA) 22.95   26.64   30.61   34.73   38.85   42.81   46.37
*          I/Iref  10.28   10.20   10.10    9.99    9.87    9.72    9.53
*          mism. % -0.30   -0.57   -0.76   -0.92   -1.11   -1.56   -2.83
*   mismatch over 0.40 .. 0.70*vdd, each corner's run:
*                    tt            ss_hot        ss_cold       ff_hot        ff_cold
*   m = 6           +0.41..-1.66  +2.42..-1.51  +0.33..-1.69  +1.85..-1.21  +0.05..-1.54
*   m = 8           -0.04..-2.10  +1.73..-2.56  -0.11..-1.98  +1.27..-2.12  -0.35..-1.87
*   m = 10          -0.30..-2.83  +1.31..-3.82  -0.38..-2.54  +0.97..-3.26  -0.56..-2.53
*   e_s at 4 GHz (ps), each corner's run:
*                    tt      ss_hot  ss_cold ff_hot  ff_cold
*   m = 6  0.40vdd   +0.25   +2.46   -0.39   +1.38   -0.29
*          0.55vdd   -0.41   +1.42   -0.76   +0.37   -0.97
*          0.70vdd   -1.05   -0.33   -1.32   -0.62   -1.39
*   m = 8  0.40vdd   -0.13   +1.88   -0.51   +0.67   -0.70
*          0.55vdd   -0.82   +0.79   -1.02   -0.27   -1.36
*          0.70vdd   -1.36   -1.10   -1.56   -1.16   -1.58
*   m = 10 0.40vdd   -0.46   +1.37   -0.70   +0.13   -1.03
*          0.55vdd   -1.12   +0.29   -1.25   -0.69   -1.63
*          0.70vdd   -1.66   -1.74   -1.80   -1.61   -1.78
*
* Static phase error, pfd + cp at tt, m = 8
*   net charge into vctrl per cycle at zero offset (ref and fb coincident), vctrl held:
*     vctrl/vdd            0.40      0.55      0.70
*     4 GHz  Q (fC)        -0.0024   -0.0230   -0.0507
*            e_s = Q/Icp   -0.13     -0.82     -1.36 ps
*            lock offset   +0.13     +0.82     +1.34 ps  (t(fb) - t(ref) where the net
*                          charge is zero, from the charges at 0 and +2 ps offset)
*     2 GHz  Q (fC)        -0.0037   -0.0260   -0.0543
*            e_s = Q/Icp   -0.20     -0.93     -1.45 ps
*   Q includes the pump mismatch, the stacks' tail charge, the switches' gate charge, the
*   leakage and the detector's own -0.27 ps (cells/pfd.sp): these are not measured apart.
*   Negative: dn wins, so the loop settles with up that much longer, the fb edge (p8) behind
*   ref (p0) by about |e_s| (positive at ss_hot and ff_hot at the slow end: fb ahead).
*   For scale (arithmetic on the figures above, not a separate run): mismatch through t_on,
*   (-0.04 .. -2.10 %) * 37.3 ps = -0.01 .. -0.78 ps; leakage, 158 pA * 250 ps / 18.5 uA =
*   0.002 ps.
*
* Other corners, m = 8, the same bench, one run each:
*                    ss_hot    ss_cold   ff_hot    ff_cold
*   Iref@0.40vdd uA  1.769     1.513     3.483     3.101
*   Iup@0.40vdd uA   15.12     12.39     29.96     25.56
*   Idn@0.40vdd uA   14.86     12.41     29.59     25.65
*   Iref@0.50vdd uA  2.311     2.083     4.537     4.237
*   Iup@0.50vdd uA   19.25     16.76     38.17     34.38
*   Idn@0.50vdd uA   19.10     16.89     37.96     34.67
*   Iref@0.55vdd uA  2.614     2.413     5.106     4.862
*   Iup@0.55vdd uA   21.47     19.23     42.45     39.10
*   Idn@0.55vdd uA   21.39     19.42     42.32     39.49
*   Iref@0.70vdd uA  3.510     3.456     6.735     6.758
*   Iup@0.70vdd uA   27.06     26.45     53.03     52.42
*   Idn@0.70vdd uA   27.76     26.98     54.16     53.41
*   Idn@0.95vdd uA   32.38     32.95     62.49     63.91
*   mism. 0.40vdd %  +1.73     -0.11     +1.27     -0.35
*   mism. 0.45vdd %  +1.19     -0.50     +0.86     -0.64
*   mism. 0.50vdd %  +0.76     -0.78     +0.56     -0.84
*   mism. 0.55vdd %  +0.37     -0.99     +0.31     -0.98
*   mism. 0.60vdd %  -0.07     -1.17     -0.00     -1.11
*   mism. 0.65vdd %  -0.84     -1.41     -0.62     -1.30
*   mism. 0.70vdd %  -2.56     -1.98     -2.12     -1.87
*   I/Iref 0.40vdd   8.47      8.20      8.55      8.26
*   I/Iref 0.70vdd   7.81      7.73      7.96      7.83
*   supply, off uA   42.6      38.8      84.2      78.8
*   leak 0.40vdd pA  7338      26        9940      7
*   leak 0.55vdd pA  6630      9         8390      -28
*   leak 0.70vdd pA  5618      -21       6132      -101
*   park at vdd x    0.718     0.722     0.723     0.725
*   park current uA  29.0      30.3      50.5      51.9
*   park 90 % ps     2115      2052      1032      1006
*   park 99 % ps     4258      4164      2117      2067
*   4G Q 0.40vdd fC  +0.0281   -0.0063   +0.0199   -0.0180
*   4G Q 0.55vdd fC  +0.0169   -0.0198   -0.0115   -0.0536
*   4G Q 0.70vdd fC  -0.0300   -0.0417   -0.0624   -0.0834
*   4G e_s 0.40 ps   +1.88     -0.51     +0.67     -0.70
*   4G e_s 0.55 ps   +0.79     -1.02     -0.27     -1.36
*   4G e_s 0.70 ps   -1.10     -1.56     -1.16     -1.58
*   4G lock 0.40 ps  -1.79     +0.49     -0.66     +0.71
*   4G lock 0.55 ps  -0.76     +1.01     +0.27     +1.38
*   4G lock 0.70 ps  +1.05     +1.52     +1.14     +1.56
*   2G e_s 0.40 ps   +2.06     -0.48     +0.57     -0.86
*   2G e_s 0.55 ps   +0.80     -1.07     -0.37     -1.50
*   2G e_s 0.70 ps   -1.36     -1.59     -1.35     -1.63
*   upb low ps       45.87     43.35     29.20     27.49   (4 GHz, 0.55*vdd)
*   dnsw high ps     45.79     42.75     29.35     27.41
*   Every corner's e_s at 4 GHz lies within +1.88 .. -1.58 ps, and its mismatch within
*   +1.73 .. -2.56 % over the window. Hot, the leakage into vctrl is some nA (the park
*   divider's off switches add about 2 nA of it): leakage e_s = I_leak * 250 ps / Icp is
*   0.12 ps at ss_hot (7.3 nA, 15 uA; arithmetic). Mismatch through t_on at ss_hot (t_on
*   50.9 ps, cells/pfd.sp): +0.88 .. -1.30 ps (arithmetic).
*   Stack voltages (mV), up high for the up side and dn high for the dn side, at 0.40 and
*   0.70*vdd (tt / ss_hot / ss_cold / ff_hot / ff_cold):
*     NREF vdd - V(gnc)  442/427/407/483/464 and 355/353/327/395/369
*     NPSW               9/12/8/13/9 and 19/21/17/23/19
*     NPM                87/93/74/111/91 and 132/120/118/143/145
*     NPC                324/294/317/317/341 and 59/59/65/54/57
*     NNSW               5/5/4/7/5 and 10/10/8/12/11
*     NNM                79/82/67/98/83 and 138/129/121/159/152
*     NNC                196/179/195/189/206 and 342/326/336/344/352
*   The pump's kick on the bias's outputs through NREF (4 GHz, 0.55*vdd, vbp and vbn with
*   only the bias's own CD1, CD2 and cnet): 0.03 to 0.11 mV peak-to-peak on vbp and at most
*   0.013 mV on vbn over the corners.
*   Not measured: supply ripple, device mismatch (delvtrand).
*
* Loop gain along the window (arithmetic, not a separate run)
*   g = I*|K|/CF with I = (Iup + Idn)/2 from this bench at tt (mean of the segment's two
*   ends), K from the line bench at tt
*   (signoff sim signoff/dotap.toml line --corner tt, d_b<band>_v<P>_ps, the slope of each
*   0.05*vdd segment) and CF = 112 fF (cells/dotap.sp):
*     segment (vdd)     0.40-0.45  0.45-0.50  0.50-0.55  0.55-0.60  0.60-0.65  0.65-0.70
*     band 3 K (ps/V)   -2213      -1724      -1324      -1009      -765       -555
*     band 3 g          0.394      0.354      0.311      0.267      0.225      0.178
*     band 0 K (ps/V)   -993       -767       -582       -441       -332       -231
*     band 0 g          0.177      0.158      0.137      0.117      0.098      0.074
*   With a fixed 20 uA the same K gave band 3 g = 0.395 .. 0.099 (4.0x); following Iref the
*   spread along the window is 2.2x. K*Iref itself falls 2.1x along band 3 (-5.35 fC/V at
*   0.40-0.45*vdd to -2.54 fC/V at 0.65-0.70*vdd), so a pump current proportional to Iref
*   halves the spread of g along the window at tt but does not remove it. The other
*   corners' line gains are not in this header.
*   CF (112 fF in cells/dotap.sp) was sized for the earlier pump's 20.0 uA at 0.45*vdd. With
*   this pump, at the 4.0 GHz lock point that cells/dotap.sp names (band 0, 0.447*vdd,
*   K = -877.6 ps/V, tt), I = 21.2 uA (interpolated) and g = 0.166 with 112 fF; g = 0.157
*   asks CF = I*|K|/0.157 = 119 fF (arithmetic). The level above re-derives CF from its
*   own lock points.
*
* Devices: 30 transistors, 4 resistors, 4 capacitors (and cnet).
.subckt cp up dn rst vctrl vbp vdd vss params: m=8
* --- reference: NREF mirrors the bias's Iref (x m); self-biased (Sooch) cascode mirrors ---
NREF gnc vbp vdd vdd pmos_slvt l=80n nfin={m}
RBN gnc gn {3k*rscale}
NCR gn gnc xr1 vss nmos_slvt l=40n nfin=64
NMR xr1 gn xr2 vss nmos_slvt l=80n nfin=64
NSR xr2 vdd vss vss nmos_rvt l=20n nfin=23
* nmos copy branch sinks the pmos reference
NCC gpc gnc xc1 vss nmos_slvt l=40n nfin=64
NMC xc1 gn xc2 vss nmos_slvt l=80n nfin=64
NSC xc2 vdd vss vss nmos_rvt l=20n nfin=23
RBP gp gpc {3k*rscale}
NPCR gp gpc yr1 vdd pmos_slvt l=40n nfin=64
NPMR yr1 gp yr2 vdd pmos_slvt l=80n nfin=64
NPSR yr2 vss vdd vdd pmos_rvt l=20n nfin=16
* gate decoupling of the four mirror gates (pmos gates to vdd, nmos gates to vss)
CGP gp vdd {20f*cscale}
CGPC gpc vdd {20f*cscale}
CGN gn vss {20f*cscale}
CGNC gnc vss {20f*cscale}
* --- output branches, switches at the rail (source) side ---
NPSW yu2 upb vdd vdd pmos_rvt l=20n nfin=16
NPM yu1 gp yu2 vdd pmos_slvt l=80n nfin=63
NPC vctrl gpc yu1 vdd pmos_slvt l=40n nfin=64
NNC vctrl gnc xd1 vss nmos_slvt l=40n nfin=64
NNM xd1 gn xd2 vss nmos_slvt l=80n nfin=64
NNSW xd2 dnsw vss vss nmos_rvt l=20n nfin=23
* --- switch drive: upb = !(up & !rst), dnsw = dn & !rst ---
NRIP rstb rst vdd vdd pmos_rvt l=20n nfin=1
NRIN rstb rst vss vss nmos_rvt l=20n nfin=1
* NAND2(up, rstb) -> upb
NUA upb up nua vss nmos_rvt l=20n nfin=2
NUB nua rstb vss vss nmos_rvt l=20n nfin=2
NUC upb up vdd vdd pmos_rvt l=20n nfin=3
NUD upb rstb vdd vdd pmos_rvt l=20n nfin=2
* NAND2(dn, rstb) -> dnb (same gate as the up side but NUC), then INV -> dnsw
NDA dnb dn nda vss nmos_rvt l=20n nfin=2
NDB nda rstb vss vss nmos_rvt l=20n nfin=2
NDC dnb dn vdd vdd pmos_rvt l=20n nfin=2
NDD dnb rstb vdd vdd pmos_rvt l=20n nfin=2
NDIP dnsw dnb vdd vdd pmos_rvt l=20n nfin=2
NDIN dnsw dnb vss vss nmos_rvt l=20n nfin=3
* --- rst: park vctrl just above the window's fast end (a switched divider) ---
NPRS pk rstb vdd vdd pmos_rvt l=20n nfin=16
RPK1 pk vctrl {3.8k*rscale}
RPK2 vctrl pn {10.5k*rscale}
NNRS pn rst vss vss nmos_rvt l=20n nfin=8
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
Cn_pk pk vss {cnet}
Cn_pn pn vss {cnet}
.ends cp
