# logic_bench, attempt 1

**What was tried.** The two failing cases of the fresh-clone run of 0206571
(logic.failures = 2 of 128):
- start_4g_scan_edge (the line's delays 0.74 times the nominal table's, a period 3 % above
  probe 0's parked delay at 4.0 GHz): the scan read probe 0 before the park and the bias had
  settled and chose code 8 for 24. The controller's first probe now stands SCAN_WAIT + 1 = 3
  logic cycles (rtl/dotap_ctrl.sv, parameter SCAN_WAIT = 2; docs/failures/
  scan_first_probe_park.md). The case passes.
- start_4g_s1.45 (the line's delays 1.45 times the nominal table's, 100 C, 4.0 GHz): read
  against the table (tests/cases/analog_tt.json, tt, 100 C, regenerated with the line from
  0 to vdd): band 0's delay over eight cells is 181.6 ps at 0.469 V and 172.6 ps at
  0.525 V, about 178 ps at the control window's fast threshold v_hi (0.492 V). Times 1.45
  that is about 258 ps, above the 250 ps period: no band holds one period of 4.0 GHz inside
  the control window, which is the range that the specification's range_fast row asks of
  the line (at most 250 ps at the window's fast end). Only above the window (band 0 at about
  0.6 V; 164.4 ps times 1.45 = 238 ps at vdd) is the period reached, and there vc_hi asks
  the band down from code 0, its limit. The controller ends with lol = 1 and locked = 0
  (no false lock); the case asks for lock within 3000 ns and fails.

**Figure.** logic.failures = 1 of 128 (start_4g_s1.45), 41 of 41 deliberate test bugs
caught by the logic bench (`signoff sim signoff/dotap.toml logic`, working tree on top of
3946c87 with SCAN_WAIT = 2; run folder of the design run, not committed); the same one
failure with the regenerated analog table (the cases without the deliberate test bugs).

**Where it stands.** The remaining case asks for a lock that no band of the line reaches
inside its control window (its delay there exceeds the period): a line 1.45 times the
nominal table lies beyond every corner (ss_hot is about 1.31 times at the fast end).
It stays in the bench as a
failing case and in signoff/pending.
