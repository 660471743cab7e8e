# The model bench's ramp stopped on a band not measured at 0 C (ff_hot)

**What failed.** In the fresh-clone `.ci/run` of e7b8275 the bench model stopped at ff_hot:
the ramp's model run (model/tb_loop.py, scenario ramp) raised model.core.TableRange at
12.4 ns, "line band 4: 0 C outside the temperatures it is measured at (100 C)", so the rows
temp_ramp, temp_ramp_band_step, step_down and step_up gave no value there (the other four
corners met them; every transistor bench passed).

**Cause.** The ramp run starts with the controller's own start-up at 4.0 GHz and 0 C for
20 ns before the register write that sets the ramp's start code and restarts the loop. The
controller of docs/attempts "acquisition_2g, attempt 2" starts a park scan on a vc_lo in the
sample of the logic's first edge after rst_n, at any frequency; at ff_hot's line at 0 C the
first sample had vc_lo, the scan set PROBE (36: bands 4 and 5), and the line at 0 C had been
measured only in the bands of the codes near the ramp's lock points and L_START's (0 to 3).
The measurement plan (model/measure.py, ramp_bands) assumed no scan at 4.0 GHz.

**Fix.** ramp_bands adds the park scan's codes (PROBE, BAND_FAST, BAND_LONG, read from the
controller's parameters in rtl/dotap_ctrl.sv, so the plan follows the RTL) and one +8 step
after each to the codes whose bands are measured at 0 and 100 C (at ff_hot bands 0 to 6 in
place of 0 to 3). A band still not measured stops the run as before: it is never read from
another band.
