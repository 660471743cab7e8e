# The edge-by-edge model and its parameters

Dotap's loop has a model in Python (model/): each input edge goes through the line's delay,
the detector's error becomes the pump's charge on the filter capacitor, and the real
controller (rtl/dotap_ctrl.sv, Icarus through cocotb) runs each logic cycle on the model's
decisions. model/core.py, model/loop.py and model/tb_loop.py hold the model and its
scenarios; this page says what the model is in words, where each of its numbers comes from,
and what the two signoff benches that use it print.

## The model in words

- **Line.** The delay from p0 to p8 is the sum of the eight cells' delays; cell k runs at
  band q + 1 when k < r and at band q otherwise (band code L = 8q + r). A cell's delay is
  read from the corner's table at the effective control voltage and the temperature:
  `cell_ps[temp][band][vctrl]`, one eighth of the measured p0 -> p8 delay with all eight
  cells at that band. The input stage (clk_in -> p0) is the table `t_in_ps`.
- **Bias.** The line follows vctrl through a first-order lag of time constant `bias.tau_ps`:
  the effective control voltage moves toward vctrl by the fraction 1 - exp(-dt/tau) in a
  time dt.
- **Detector and pump.** The detector pairs the line's edge n (p8) with the input's edge
  n + 1 (p0); the error is e = D - T. Its pulses last t_on past the later edge, so the net
  charge onto CF in a cycle is I_up(v) (t_on + e-part) less I_dn(v) (t_on + other part),
  with the currents read at vctrl from the pump's tables, and the fb edge seen
  `pfd.offset_ps` late (the detector's input imbalance); the loop settles where the net
  charge is zero, the static phase error (`pfd.zero_charge_ps` as measured). vctrl moves by
  the charge over CF (`cf_ff`).
- **Loop gain.** In one cycle the error shrinks by the factor 1 - g, g = I |K| / CF with K the
  line's gain dD/dvctrl ("The delay-locked loop's equations", one update a cycle); the
  bandwidth is g f_in / (2 pi), equal to 1 / (2 pi tau) for the decay's time constant tau.
- **Park.** With cp_rst high, vctrl relaxes to `park.v_park` with the time constant
  `park.tau_ps`, and the pump is off.
- **Flags.** vc_hi is 1 above `vwin.v_hi` (falls below `v_hi_fall`), vc_lo 1 below `vwin.v_lo`
  (falls above `v_lo_fall`). lag is 1 when p0's edge came first. lag_w is 1 when e > +tau_w,
  lead_w when e < -tau_w (the lock window, `win`). hdet is clk_in's level at p4's falling edge
  plus `hdet.t_ps`. late is clk_in's level at the return edge less `skew.theta_ps`.
- **Output path and tree.** The return edge is the chosen tap, plus `path.t_mux_obuf_ps`, plus
  the tree's delay. The logic clock rises `div.t_ps` after every eighth input edge.

## How each parameter is measured (model/measure.py, decks in benches/model/)

Every number is measured at the corner of the run, through the corner's header (models,
supply, rscale, cscale, cnet) and the leaf cells' netlist that signoff gives the command;
cells/vcdl.sp and cells/dotap.sp are included for the levels above, and the two kit cells
that cells/dotap.sp uses (INVx1, DFFLQNx1) are taken from the kit's netlist. The decks set
their temperature after the header (`.temp`, which overrides the header's), and the script
checks ngspice's "Doing analysis at TEMP" line of every run against it. Nothing is cached.

| Field | Deck | How |
|---|---|---|
| line.cell_ps, t_in_ps | line.sp, one a temperature | the line bench's circuit (vcdl, bias, the level-above stand-ins) and the harmonic detector's flop on p4b; one rising input edge a point; p0 -> p8 at vdd/2 over eight cells / 8, and in -> p0; bands 0..7; vctrl 0.35 to 0.75 vdd (six points at 0, 50, 100 C for bench model; nine at the corner's temperature for bench agreement) |
| bias.tau_ps | blocks.sp | vctrl steps 0.45 -> 0.60 vdd in 5 ps; the bias drives the whole line (static) and the pump's reference; tau = the mean of the t63 of vbn and vbp |
| bias.vbn, vbp | pump.sp | the bias's outputs in the pump's up sweep (they set the agreement deck's start) |
| pump.i_up_ua, i_dn_ua | pump.sp | dc sweeps of vctrl 0.30 to 0.85 vdd with up (dn) held high, the pump's own bias on the same vctrl, m = 8 |
| pfd.t_on_ps, zero_charge_ps, offset_ps | pfd.sp | two detectors into two pumps, vctrl held at 0.55 vdd, ideal 4.0 GHz clocks at offsets 0 and +2 ps; t_on the mean width of up and dn at zero offset; zero_charge_ps the t(fb) - t(ref) of zero net charge, from the two charges a cycle (linear): the static phase error of detector and pump together. model/core.py reads offset_ps as the detector's input imbalance and takes the pump's mismatch from the currents, so offset_ps = m - zero_charge_ps with m = t_on (Idn - Iup) / Iup at 0.55 vdd: the model then locks at the measured point |
| park.v_park, tau_ps | pump.sp | rst high at 100 ps, vctrl on CF alone from 0.40 vdd; the value at 4 ns and the t63 |
| vwin.* | vwin.sp | vctrl ramped up and down (2 mV/ns near each threshold); vctrl where hi and lo cross vdd/2 |
| win.tau_w_ps | flags.sp | the detector with ideal clocks whose offset steps 2 ps a cycle from -40 to +40 ps, driving dotap_lockwin; the thresholds of lag_w and lead_w (half-way between the last 0 and the first 1), and their mean |
| hdet.t_ps | line.sp, flags.sp | p4 falling -> p4b rising (band 0, 0.55 vdd), plus the flop's sample instant after its clock (d stepped 2 ps a cycle) |
| skew.theta_ps | flags.sp | dotap_skewdec with ret - clk stepped 2 ps a cycle; the least offset from which late reads 1 |
| path.t_mux_obuf_ps | path.sp | mux8 (select 0) -> obuf -> 20 fF with ideal taps; tap -> clk_out rising |
| div.t_ps | path.sp | div8 on an ideal 4.0 GHz clock; clk rising -> clk_lg rising |
| cf_ff | - | 112 fF x cscale, the capacitor of cells/dotap.sp |

The pump, detector, park, window, flags, path and divider are measured at the corner's own
temperature only; in the temperature ramp only the line follows the temperature.

tests/cases/analog_tt.json is this file at tt, for the logic bench; its first field says how
to regenerate it.

## Bench model (`python3 model/bench.py model`)

The parameters at the corner, then model.loop for: the ramp (0 -> 100 C over 1 ms at
4.0 GHz; ramp_err_ps, ramp_band_steps), started in the band that the ramp forces to step: the
limit asks for a ramp "that forces a band step", and from the controller's own start code
(L_START = 4) the 4.0 GHz lock point stays inside the control window over the whole ramp at
tt and the fast corners (0 band steps: the line's delay at the lock point follows the
temperature little). model/bench.py's ramp_start_code() takes the code nearest L_START whose
lock point, from the measured tables, lies inside the window at 0 C with 15 mV to spare and
beyond it by 15 mV at 100 C; the run writes it as L_START (register LSTART) and restarts the
controller after the release, so that the loop acquires and locks in that band before the
ramp (the log's "ramp start band code" line names the code and its lock points). Then the frequency steps 4.0 -> 2.0 and 2.0 -> 4.0 GHz at
input phases 0, 0.125, ..., 0.875 of the new period (lock_4to2_ns, lock_2to4_ns: the worst
time from the step until locked is set and |D - T| <= 15 ps at every edge from then on to
the end of the run, 1500 ns after the step; a run that never locks gives 2500), and a 40 ps
phase step after lock at 2.0 and 4.0 GHz (bw_2g_mhz, bw_4g_mhz = 1 / (2 pi tau), tau the
decay of the fitted envelope, below). Beside them it prints g_2g, g_4g and bw_g_2g_mhz,
bw_g_4g_mhz: g = I |K| / CF at the model's lock point after the phase step (its band code
and vctrl; I the mean pump current there, K the slope of the line's table there) and
g f_in / (2 pi), the bandwidth of the equations without the bias's lag. cpu_s is the CPU
time of every process that the command ran.

## Bench agreement (`python3 model/bench.py agreement`)

The parameters at the corner's temperature, then the corner's whole transistor deck
(benches/model/agree.sp: cells/dotap.sp, the controller in d_cosim, the 200 ps tree,
4.0 GHz) started near lock (vctrl held at the start code's lock point and the detector held
in reset for 5 ns), stepped by 60 ps on clk_in at 20 ns, and run to 34 ns (a step at 12 ns
met the loop still drifting at ss_hot: docs/failures/model_agree_start.md); and the same step
in the model (phase_step, 60 ps, at 300 ns).

One definition of the settling time for both (model/bench.py, settling()): x(t) is e = (p8
- p0 delay) - T less its mean before the step (3 ns of edges in the transistors, 40 ns of
logic cycles in the model: the model's trace has one sample a logic cycle), from the first
sample after the step to 14 ns after it (40 ns in the model's coarser trace). x is fitted by
least squares with a damped ring A exp(-u/tau) cos(w u + phi) (w below the samples' Nyquist
frequency), or, where it fits better, the sum of two decays; the settling time is
(t1 - t_step) + tau ln(A / 1 ps), the time at which the fitted envelope comes within 1 ps of
the final value (t1 the first sample, A the envelope there; for two decays the slower tau
and the sum of the amplitudes). settle_err_pct = 100 |model - tran| / tran. The fits' parts
(tau, the ring's frequency, the peak, the fit's rms) are printed beside it.
