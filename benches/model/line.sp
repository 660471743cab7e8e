Dotap model bench: line curves (cells/vcdl.sp with the bias) per band over vctrl, at one temperature
* Filled by model/measure.py (the placeholders between @ signs): the corner's header, the
* leaf cells' netlist, the temperature of this run (set after the header, so that it
* overrides the corner's own), the vctrl points and the bands (a band here is one cell's
* sub-band, s = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 on a line of five bits a cell, b0 + 2 b1 +
* 4 b2 on one of three; every cell of the line at that band).
* Circuit: benches/line.sp's (vcdl with the bias, the level-above stand-ins on their own
* supply vld), and p4b loaded by the harmonic detector's flop's clock pin (0.32 fF, below).
* Each point: one input pulse (ideal, 19 ps 0-100 % edges), its falling edge half the line's
* expected delay after its rising edge (the spacing of the two edges in the line at lock,
* where the line spans one period and clk_in is high for half of it; for a band's first
* point, whose expected delay is the low estimate below, the whole estimate: with half of it
* the pulse, about 45 ps wide in band 0, died in the line at ss_hot and ss_cold, 100 C, and
* p8 never rose, docs/failures/model_line_narrow_pulse.md), one transient from the
* operating point, trap, its time step at most 1/80 of the expected delay and 2 to 4 ps (at
* 8 ps trap stopped at vbp in some points, gear at 8 ps too; band 4, 0.75 vdd, 100 C, tt:
* 406.40 ps at 2 ps, 406.84 at 4 ps trap, 408.29 at 4 ps gear), stopped (ngspice `stop
* when`) once p8 has risen past 0.8 vdd and p4b has risen again (the falling edge through
* p4): no time after the last edge measured. The expected delay is the band's previous
* point's (the points run from vdd down, the delay rising), and for a band's first point
* EST0 + ESTB * band, below the fastest line at every corner: each band's points depend on
* that band alone, so that the decks of the two benches give one table wherever they
* measure the same band. It prints
*   line_b<B>_i<I>_d_ps    p0 -> p8 (rising, vdd/2): eight cells at band B, vctrl point I
*   line_b<B>_i<I>_tin_ps  in -> p0 (the input stage)
*   line_b<B>_i<I>_fn      the n-starved half's share of cell 3's delay: p3 rising -> x3.mid
*                          falling (its first stage, pulled down through the vbn device),
*                          over p3 rising -> p4 rising (the second stage's rise is pulled up
*                          through the vbp device)
*   line_b<B>_i<I>_fni     the same share of the input stage: in rising -> xin.mid falling,
*                          over in -> p0
*   line_b<B>_i<I>_tinf_ps in -> p0 falling (the input stage's falling edge)
*   line_b<B>_i<I>_d4f_ps  p0 -> p4 falling, and line_b<B>_i<I>_d4r_ps p0 -> p4 rising (the
*                          harmonic detector's clock runs on p4's falling edge)
*   line_b<B>_i<I>_hinv_ps p4 falling -> p4b rising (the harmonic detector's clock)
* and at the end tran_points.
@HEADER@
.temp @TEMP@
@NETLIST@
.include @ROOT@/cells/vcdl.sp
.include @ROOT@/cells/dotap.sp

.param vcf=0.70 @BANDPAR@ pw=100p per=10n
.options method=trap

Vdd vdd 0 {vdd}
Vld vld 0 {vdd}
Vc vctrl 0 {vcf*vdd}
* the band bits, every cell's bit i on node b<i> (model/measure.py: three or five of them)
@BANDSRC@
Vin in 0 pulse(0 {vdd} 20p 19p 19p {pw} {per})

Xbias vctrl vbn vbp vdd 0 bias
@LINE@
* p4b: the clock pin of the harmonic detector's flop, 0.32 fF (its measured charge), as in
* benches/line.sp: the flop itself stopped slow-band runs (docs/failures/line_bench_p4b_flop.md)
Cp4b p4b 0 {0.32f*cscale}
NMN0 m0 p0 0 0 nmos_rvt l=20n nfin=2
NMP0 m0 p0 vld vld pmos_rvt l=20n nfin=2
NMN1 m1 p1 0 0 nmos_rvt l=20n nfin=2
NMP1 m1 p1 vld vld pmos_rvt l=20n nfin=2
NMN2 m2 p2 0 0 nmos_rvt l=20n nfin=2
NMP2 m2 p2 vld vld pmos_rvt l=20n nfin=2
NMN3 m3 p3 0 0 nmos_rvt l=20n nfin=2
NMP3 m3 p3 vld vld pmos_rvt l=20n nfin=2
NMN4 m4 p4 0 0 nmos_rvt l=20n nfin=2
NMP4 m4 p4 vld vld pmos_rvt l=20n nfin=2
NMN5 m5 p5 0 0 nmos_rvt l=20n nfin=2
NMP5 m5 p5 vld vld pmos_rvt l=20n nfin=2
NMN6 m6 p6 0 0 nmos_rvt l=20n nfin=2
NMP6 m6 p6 vld vld pmos_rvt l=20n nfin=2
NMN7 m7 p7 0 0 nmos_rvt l=20n nfin=2
NMP7 m7 p7 vld vld pmos_rvt l=20n nfin=2
NRP r0 p0 vld vld pmos_rvt l=20n nfin=1
NRN r0 p0 0 0 nmos_rvt l=20n nfin=2
NFP r8 p8 vld vld pmos_rvt l=20n nfin=1
NFN r8 p8 0 0 nmos_rvt l=20n nfin=2
Cp1b p1b 0 {0.5f*cscale}
Cn_in in 0 {cnet}
Cn_vctrl vctrl 0 {cnet}
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
Cn_p0 p0 0 {cnet}
Cn_p1 p1 0 {cnet}
Cn_p2 p2 0 {cnet}
Cn_p3 p3 0 {cnet}
Cn_p4 p4 0 {cnet}
Cn_p5 p5 0 {cnet}
Cn_p6 p6 0 {cnet}
Cn_p7 p7 0 {cnet}
Cn_p8 p8 0 {cnet}
Cn_m0 m0 0 {cnet}
Cn_m1 m1 0 {cnet}
Cn_m2 m2 0 {cnet}
Cn_m3 m3 0 {cnet}
Cn_m4 m4 0 {cnet}
Cn_m5 m5 0 {cnet}
Cn_m6 m6 0 {cnet}
Cn_m7 m7 0 {cnet}
Cn_r0 r0 0 {cnet}
Cn_r8 r8 0 {cnet}

.control
set width=250
op
setplot const
let vddv = op1.v(vdd)
let vh = vddv/2
let v8 = 0.8*vddv
destroy op1
let npts = 0
let est = 300e-12
foreach b @BANDS@
@BANDSET@
  let est = @EST0@ + @ESTB@ * $b
  let pwk = 1.0
  foreach i @IDX@
@VSET@
    let ts = const.est*3 + 300e-12
    let tmx = const.est/@STEPDIV@
    if tmx < 2e-12
      let tmx = 2e-12
    end
    if tmx > 4e-12
      let tmx = 4e-12
    end
    let pwv = const.est*const.pwk - 19e-12
    alterparam pw = $&pwv
    reset
    delete all
    stop when v(p8) > $&v8 when v(p4b) > $&vh
    tran 1p $&ts 0 $&tmx
    meas tran dr trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    meas tran di trig v(in) val=$&vh rise=1 targ v(p0) val=$&vh rise=1
    meas tran dn3 trig v(p3) val=$&vh rise=1 targ v(xline.x3.mid) val=$&vh fall=1
    meas tran dc3 trig v(p3) val=$&vh rise=1 targ v(p4) val=$&vh rise=1
    meas tran dni trig v(in) val=$&vh rise=1 targ v(xline.xin.mid) val=$&vh fall=1
    meas tran dif trig v(in) val=$&vh fall=1 targ v(p0) val=$&vh fall=1
    meas tran d4f trig v(p0) val=$&vh fall=1 targ v(p4) val=$&vh fall=1
    meas tran d4r trig v(p0) val=$&vh rise=1 targ v(p4) val=$&vh rise=1
    meas tran dh trig v(p4) val=$&vh fall=1 targ v(p4b) val=$&vh rise=1
    let const.npts = const.npts + length(time)
    let const.est = dr
    let const.pwk = 0.5
    let a = dr*1e12
    echo "line_b{$b}_i{$i}_d_ps = $&a"
    let a = di*1e12
    echo "line_b{$b}_i{$i}_tin_ps = $&a"
    let a = dn3/dc3
    echo "line_b{$b}_i{$i}_fn = $&a"
    let a = dni/di
    echo "line_b{$b}_i{$i}_fni = $&a"
    let a = dif*1e12
    echo "line_b{$b}_i{$i}_tinf_ps = $&a"
    let a = d4f*1e12
    echo "line_b{$b}_i{$i}_d4f_ps = $&a"
    let a = d4r*1e12
    echo "line_b{$b}_i{$i}_d4r_ps = $&a"
    let a = dh*1e12
    echo "line_b{$b}_i{$i}_hinv_ps = $&a"
    destroy
    setplot const
  end
end
echo "tran_points = $&npts"
rusage time
.endc
.end
