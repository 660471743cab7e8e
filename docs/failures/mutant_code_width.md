# A re-made test bug would have truncated the probe's code

**What failed.** Porting the deliberate test bugs of tests/mutants/ to the controller with
the 8-bit band code, m20_no_scan_wait kept its added line `nc = 6'(PROBE);` (the probe on
the scan's entry edge). With PROBE = 144 the 6-bit cast gives 16: the ported patch applied
and built, but the bug it planted was no longer the one its first lines state (the first
mutation run, /work/runs/s7/C1/mutants1.log, was stopped when this was seen; its result for
m20 was not kept).

**Cause.** The port carried the mutant's added lines over as they were; the cast's width is
the old code's, and nothing in the patch tool or the testbench notices a changed bug that
still fails.

**Fix.** `nc = 8'(PROBE);` in the re-made patch; every added line of the 73 patches searched
for the old widths (6', [5:0], [23:0], 3*k, 4'h): only the share bucket's `6'd1`, whose
register is still 6 bits, remains.
