* pfd: rising-edge phase-frequency detector of the Dotap DLL.
*
* Ports: ref fb en up dn vdd vss
*   ref, fb  inputs; each drives exactly one input inverter (rvt, pmos nfin=1, nmos nfin=2,
*            l=20n) and nothing else, like the dummy inverters on the line's taps
*   en       low holds both flops in reset (asynchronous, at any time)
*   up, dn   up high when ref's rising edge comes first; both are high together for t_on
*            at every comparison (the reset path's delay), so there is no dead zone
* Used in the main loop (ref = p0, fb = p8). The skew detector of cells/dotap.sp is a
* sampling detector, not a second pfd (cells/dotap.sp's header says why).
*
* Topology
*   ref -> input inverter -> refb -> clock inverter -> ckr (rises on ref's rising edge);
*   the same for fb -> fbb -> ckf. Each side is a TSPC reset flop with D tied high
*   (after Lee et al., 1994): arm node a (pmos rst-ck stack pulls it high while ck is low
*   and rst is low; nmos on rst pulls it low), set node b = !up (precharged by a low,
*   discharged through the nmos ck-a stack on ck's rising edge), output inverter b -> up.
*   Reset: rsx = OAI21(bu, bd, en) = (up & dn) | !en, then two inverters (rsy, rst) of
*   delay; rst pulls a low, which pulls b high. The reset is self-timed: rst stays high
*   until a b node has risen, so the flops always reset fully.
*   Dynamic nodes (a, b) hold charge for at most one input period when en is high; no
*   keepers. Their leakage droop at the slowest input (2 GHz) is not measured (the bench
*   runs at 4 GHz). With en low every node is static.
*
* Sizes and their reasons
*   input inverters: fixed by the tap-load rule (pmos 1, nmos 2 fins, rvt, l=20n).
*   clock inverters 2/2 fins: drive the two ck gates (2 fins each) of one flop fast.
*   flop devices 2 fins (reset pull-down of a 1 fin: no contention, rst turns the pmos
*   stack off): the smallest that keep ref -> up at about 28 ps at tt (measured below;
*   that smaller devices are slower is design intent, not measured).
*   output inverters 2/2 fins: up/dn drive one pump input gate (cp: NAND2 input, 2+1 or
*   2+2 fins), one kit DFF pin (about 0.5 fF) and cnet.
*   OAI21 2 fins (en pmos 1) and the delay inverters 1/1 then 2/2: t_on about 37 ps at
*   tt (below), long enough for the pump's switches to turn fully on (no dead zone,
*   below), short enough that pump mismatch costs little (dI/I * t_on).
*
* Measured. Bench benches/blocks/pfd.sp, run from /work/main as
*   signoff sim DEV.toml pfd --corner <corner>
* with DEV.toml a dev config that includes signoff/dotap.limits.toml and lists
* cells = ["pfd", "cp", "vwin"], schematic = "cells/{cell}.sp" and the bench
* (name "pfd", deck "benches/blocks/pfd.sp"). 4 GHz ideal inputs with 18.75 ps 0-100 %
* edges; each output loaded by one 2/2-fin inverter, {0.5f*cscale} and cnet; widths and
* delays 50 % to 50 % at the 5th comparison.
* At tt (CPU 90 s):
*   offset = t(fb) - t(ref); widths of up, dn, in ps:
*     offset  -60    -20    -10    -2     -1     -0.5   0
*     up      37.32  36.95  36.46  36.22  36.60  36.88  37.19
*     dn      97.84  57.50  47.08  38.60  37.93  37.67  37.46
*     up-dn  -60.52 -20.54 -10.62  -2.39  -1.32  -0.80  -0.27
*     offset  +0.5   +1     +2     +10    +20    +60
*     up      37.54  37.90  38.68  45.73  55.52  95.48
*     dn      37.28  37.13  36.87  35.86  35.66  35.60
*     up-dn   +0.25  +0.77  +1.81  +9.86 +19.86 +59.88
*   t_on (coincident width at zero offset): 37.19 ps (up), 37.46 ps (dn).
*   dead zone: none; the slope of up-dn against the offset is 1.048 through +-0.5 ps,
*   +-1 ps and +-2 ps alike.
*   delay ref -> up 28.14 ps, fb -> dn 28.00 ps (zero offset).
*   supply current 20.8 uA at 4 GHz, zero offset (loads on their own supply).
*   en falling (20 ps edge) while up is high: up falls 50.8 ps later; with en low and both
*   clocks running, up and dn stay below 0.1 % of vdd (0.0009 * vdd) for 0.85 ns.
* Other corners, the same bench, one run each (ps unless named):
*                        ss_hot   ss_cold  ff_hot   ff_cold
*   t_on up / dn         50.73/   46.78/   31.90/   29.12/
*                        51.10    47.09    32.16    29.34
*   up-dn at 0 offset    -0.37    -0.31    -0.26    -0.22
*   slope, +-0.5..2 ps   1.056    1.051    1.05     1.05     (no dead zone)
*   up-dn at -2/+2 ps    -2.49/   -2.43/   -2.38/   -2.34/
*                        +1.73    +1.78    +1.81    +1.84
*   delay ref->up        37.84    35.83    23.28    22.01
*   delay fb->dn         37.69    35.72    23.09    21.85
*   supply at 4 GHz (uA) 19.1     18.8     23.9     23.4
*   en falling -> up     68.9     64.2     42.6     39.8
*   with en low, up and dn stay below 0.12 % of vdd at every corner.
*   CPU 73, 90, 84, 98 s.
*
* Static phase error contributed by the detector
*   input-path imbalance: up-dn = -0.27 ps at zero offset at tt (dn longer; the cause,
*   perhaps the OAI21's asymmetric series pmos, is not measured apart), -0.22 .. -0.37 ps
*   at the other corners (above).
*   Pump mismatch through t_on, and the net charge of pfd + cp together: see cells/cp.sp
*   (its bench drives the pump with this detector).
*
* Devices: 34 transistors.
.subckt pfd ref fb en up dn vdd vss
* input inverters: the only load on ref and fb
NIRP refb ref vdd vdd pmos_rvt l=20n nfin=1
NIRN refb ref vss vss nmos_rvt l=20n nfin=2
NIFP fbb fb vdd vdd pmos_rvt l=20n nfin=1
NIFN fbb fb vss vss nmos_rvt l=20n nfin=2
* clock inverters: ckr, ckf rise on the inputs' rising edges
NCRP ckr refb vdd vdd pmos_rvt l=20n nfin=2
NCRN ckr refb vss vss nmos_rvt l=20n nfin=2
NCFP ckf fbb vdd vdd pmos_rvt l=20n nfin=2
NCFN ckf fbb vss vss nmos_rvt l=20n nfin=2
* TSPC reset flop, up side (D tied high): au = arm node, bu = !up (dynamic)
NU1 n0u rst vdd vdd pmos_rvt l=20n nfin=2
NU2 au ckr n0u vdd pmos_rvt l=20n nfin=2
NU3 au rst vss vss nmos_rvt l=20n nfin=1
NU4 bu au vdd vdd pmos_rvt l=20n nfin=2
NU5 bu ckr n1u vss nmos_rvt l=20n nfin=2
NU6 n1u au vss vss nmos_rvt l=20n nfin=2
NU7 up bu vdd vdd pmos_rvt l=20n nfin=2
NU8 up bu vss vss nmos_rvt l=20n nfin=2
* TSPC reset flop, dn side
ND1 n0d rst vdd vdd pmos_rvt l=20n nfin=2
ND2 ad ckf n0d vdd pmos_rvt l=20n nfin=2
ND3 ad rst vss vss nmos_rvt l=20n nfin=1
ND4 bd ad vdd vdd pmos_rvt l=20n nfin=2
ND5 bd ckf n1d vss nmos_rvt l=20n nfin=2
ND6 n1d ad vss vss nmos_rvt l=20n nfin=2
ND7 dn bd vdd vdd pmos_rvt l=20n nfin=2
ND8 dn bd vss vss nmos_rvt l=20n nfin=2
* reset: rsx = !((bu | bd) & en) = (up & dn) | !en, then two inverters of delay
NR1 rsx bu n2r vss nmos_rvt l=20n nfin=2
NR2 rsx bd n2r vss nmos_rvt l=20n nfin=2
NR3 n2r en vss vss nmos_rvt l=20n nfin=2
NR4 n3r bu vdd vdd pmos_rvt l=20n nfin=2
NR5 rsx bd n3r vdd pmos_rvt l=20n nfin=2
NR6 rsx en vdd vdd pmos_rvt l=20n nfin=1
NR7 rsy rsx vdd vdd pmos_rvt l=20n nfin=1
NR8 rsy rsx vss vss nmos_rvt l=20n nfin=1
NR9 rst rsy vdd vdd pmos_rvt l=20n nfin=2
NR10 rst rsy vss vss nmos_rvt l=20n nfin=2
Cn_refb refb vss {cnet}
Cn_fbb fbb vss {cnet}
Cn_ckr ckr vss {cnet}
Cn_ckf ckf vss {cnet}
Cn_n0u n0u vss {cnet}
Cn_au au vss {cnet}
Cn_bu bu vss {cnet}
Cn_n1u n1u vss {cnet}
Cn_n0d n0d vss {cnet}
Cn_ad ad vss {cnet}
Cn_bd bd vss {cnet}
Cn_n1d n1d vss {cnet}
Cn_rsx rsx vss {cnet}
Cn_n2r n2r vss {cnet}
Cn_n3r n3r vss {cnet}
Cn_rsy rsy vss {cnet}
Cn_rst rst vss {cnet}
.ends pfd
