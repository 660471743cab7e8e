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
