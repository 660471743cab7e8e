# The first probe of the park scan was read before the park had settled

**What failed.** Loop bench at ss_cold, 2.0 GHz (design run): the scan's first probe (band
3) read lag = 1 and picked band 1, whose window does not hold 500 ps; vc_lo then stepped the
band up to 2 and the loop locked 88 ns after the release. Band 3's delay at the park is
about 418 ps, below the period, so lag should have read 0.

**Cause.** The scan parks vctrl and sets the first probe on the same edge; lag is sampled
half a logic cycle later. The park moves vctrl from below the window (about 0.3*vdd, where
the loop had pulled it) to 0.72*vdd with a time constant of about 0.4 ns at the slow corners,
and the line and the detector follow within another two input periods: lag fell 2.6 ns
after the park began, after the 2 ns sample.

**Fix.** The first probe stands two cycles (rtl/dotap_ctrl.sv, S_SCAN's scan_wait), so its
lag is sampled 1.5 logic cycles after the park begins; the other probes only change the
band, which reaches lag within two input periods.

**And again at 4.0 GHz.** Logic bench (tests/logic/run.py, case start_4g_scan_edge: the line's
delays 0.74 times the nominal table's, so that 4.0 GHz needs the scan, and a period 3 %
above probe 0's parked delay): with the sample 1.5 logic cycles after the park (3 ns at
4.0 GHz) the scan read lag = 1 at probe 0 and picked BAND_0 (code 8) where the settled
delays give BAND_1 (code 24); the loop then stepped the band up and locked at code 8,
41 ns after the release (fresh-clone run of 0206571). The park's time constant and the
bias's lag (t63 about 1 ns, cells/bias.sp) together leave a few per cent of the step in the
delay 3 ns after the park began. **Fix.** The first probe stands SCAN_WAIT + 1 = 3 cycles
(parameter SCAN_WAIT = 2): its lag is sampled 2.5 cycles after the park began, 5 ns at
4.0 GHz; a scan ends one edge (4 ns at 2.0 GHz) later than before.
