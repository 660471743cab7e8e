# The filter-capacitance test started from the wrong operating point

**What failed.** The model bench's new test of the capacitance on vctrl
(benches/model/cap.sp, model/measure.py: cf_ff measured, not copied from cells/dotap.sp)
stopped in its operating point at ff_cold (run /work/runs/mmeas/new_model_ff_cold), and at
tt it ran from vq at 0.9 vdd instead of the 0.5 vdd that it states, reading 126.8 fF for
the capacitance about 0.5 vdd (run /work/runs/mmeas/new_model).

**Cause.** The test node was tied to its level through a 1 TOhm path only, which neither
fixed the operating point nor converged at ff_cold; the capacitance on vctrl depends on
vctrl (the pump's and the bias's gates and junctions: 114.2 fF at 0.5 vdd, 126.8 fF near
0.9 vdd at tt), so the wrong start moved the figure by 11 %.

**Fix.** vq is held by .ic for the operating point, and model/measure.py checks that the
test starts at 0.5 vdd: 114.2 fF at tt and 97.6 fF at ff_cold (cells/dotap.sp's Cf times
cscale plus cnet: 112.15 and 95.35 fF). The model uses one value of the capacitance, taken
at 0.5 vdd; its dependence on vctrl is not modelled.
