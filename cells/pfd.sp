* pfd: rising-edge phase-frequency detector of the Dotap DLL.
*
* Ports: ref fb en up dn vdd vss
*   ref, fb  inputs; each drives exactly one input inverter (rvt, pmos nfin=1, nmos nfin=2,
*            l=20n) and nothing else, like the dummy inverters on the line's taps
*   en       low holds both flops in reset (asynchronous, at any time)
*   up, dn   up high when ref's rising edge comes first; both are high together for t_on
*            at every comparison (the reset path's delay), so there is no dead zone
* Used twice: main loop (ref = p0, fb = p8) and skew detector (ref = clk_in, fb = fb_in).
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
*   Dynamic nodes (a, b) hold charge for at most one input period when en is high; rvt
*   leakage is about 16 pA a fin (measured at tt in /work/runs/pfdcp/dev1.sp), about
*   0.1 V/ns on 0.3 fF, so no keepers down to 2 GHz. With en low every node is static.
*
* Sizes and their reasons
*   input inverters: fixed by the tap-load rule (pmos 1, nmos 2 fins, rvt, l=20n).
*   clock inverters 2/2 fins: drive the two ck gates (2 fins each) of one flop fast.
*   flop devices 2 fins (reset pull-down of a 1 fin: no contention, rst turns the pmos
*   stack off): the smallest that keep ck->up at about 28 ps at tt.
*   output inverters 2/2 fins: up/dn drive one pump input gate (cp: NAND2 input, 2+1 or
*   2+2 fins), one kit DFF pin (about 0.5 fF) and cnet.
*   OAI21 2 fins (en pmos 1) and the delay inverters 1/1 then 2/2: t_on about 37 ps at
*   tt, enough for the pump's switches to turn fully on (no dead zone, below), short
*   enough that pump mismatch costs little (dI/I * t_on).
*
* Measured (tt unless named; 4 GHz inputs with 18.75 ps 0-100 % edges; each output loaded
* by one 2/2-fin inverter, 0.5 fF and cnet), /work/runs/pfdcp/pfd_tr.sp (log pfd_tr.log):
*   offset = t(fb) - t(ref); widths of up, dn (50 % to 50 %), in ps:
*     offset  -60    -20    -10    -2     -1     0      +1     +2     +10    +20    +60
*     up      37.4   37.0   36.5   36.3   36.6   37.2   37.9   38.7   45.8   55.5   95.5
*     dn      97.9   57.5   47.1   38.6   37.9   37.5   37.2   36.9   35.9   35.7   35.6
*     up-dn  -60.5  -20.5  -10.6   -2.4   -1.3   -0.27  +0.75  +1.79  +9.86  +19.8  +59.9
*   t_on (coincident width at zero offset): 37.2 ps (up), 37.5 ps (dn).
*   dead zone: none; up-dn follows the offset with unit slope through +-1 ps.
*   delay ref -> up 28.2 ps, fb -> dn 28.0 ps (50 % to 50 %).
*   other corners, /work/runs/pfdcp/pfd_tr_{ss_cold,ss_hot,ff_cold}.sp (offsets -10..+10):
*     t_on 47.0/47.3 ps (ss_cold), 51.0/51.3 ps (ss_hot), 29.1/29.3 ps (ff_cold);
*     delay 35.1, 37.1, 22.4 ps; up-dn at zero offset -0.31, -0.38, -0.22 ps; no dead
*     zone at +-2 ps. ff_hot not run.
*
* Static phase error contributed by the detector
*   input-path imbalance: up-dn = -0.27 ps at zero offset at tt (dn 0.27 ps longer: the
*   OAI21's series pmos are not symmetric), -0.2..-0.4 ps at the other corners run.
*   Pump mismatch through t_on: e_s = (dI/I) * t_on = 37 ps * (+1.9 % .. -2.8 %)
*   = +0.7 .. -1.05 ps over the control window (dI/I from /work/runs/pfdcp/cp_dc.sp).
*   Pump leakage, charge sharing and the net charge of pfd + cp together: see cells/cp.sp.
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
