# Varactor with drain and source on one node: no operating point at ss_cold

**What failed.** The first cut of the line's varactor bits (issue 14, part 2; cells/dly_cell.sp)
had each pmos varactor's drain and source on its bit line (gate on mid or out). The line
bench (`signoff sim signoff/dotap.toml line --corner ss_cold`, run
/work/runs/s7/L/line2_ss_cold) lost its operating point at sub-band 3 (both varactor bits
high) at vctrl = 0.55 * vdd: dynamic gmin, true gmin and source stepping failed, then
"Transient op failed, timestep too small", "trouble with node vbp"; the bench then read
d_s3_v55_ps = 0 and no value for the next points (its delay estimate had collapsed), and
the sub-band step there read -100 %. The same points at 0.60 to 0.70 * vdd, sub-bands 1
and 2 (one varactor bit high) and the other corners converged. A sizing probe with 24 lines
of such cells in one deck failed its operating point at ss_cold the same way (run
/work/runs/s7/L/probe/ss_cold_0.55). ngspice's warnings name the varactors' internal nodes
(`n.xline.x4.nvo0#t`, `n.xline.x2.nvo0#di`: "singular matrix").

**Cause.** Read from the trials below, not from the model's code: a device whose drain and
source are one node has a drain-source voltage of exactly zero at every Newton iteration,
and the kit's BSIM-CMG Jacobian at that point leaves the device's internal nodes near
singular; at 0 C (the least leakage of the other devices) the steppings do not recover.

**Trials** (the failing point alone, one operating point: the line bench's netlist at
ss_cold, every cell at sub-band 3, vctrl = 0.55 * vdd; folder /work/runs/s7/L/probe/op):

| variant | operating point |
|---|---|
| as above (op_a) | fails, 23.3 CPU s |
| varactor bulk on the bit line (op_bulk) | fails |
| `.options gmin=1e-15` (op_gmin) | fails |
| 1 GOhm from mid and out to vss (op_r1) | fails |
| 1 GOhm from each node to its bit line, beside each varactor (op_r2) | fails |
| nmos varactor, gate on the bit line, drain and source on the node (op_nmos) | converges here, 0.2 CPU s, but a 12-line probe of it failed at ss_cold (run /work/runs/s7/L/probe/ss_cold_0.55_ng2): its drain and source are one node too |
| `.options rshunt=1e12` (op_rshunt) | converges (a simulator option that every deck would need) |
| source on the bit line through 1 kOhm, drain on the bit line (op_r3) | converges, 0.3 CPU s, no singular-matrix warning |

**Fix.** The last variant in the product: in each cell the two b0 varactors (on mid and on
out) have their drains on b0 and their sources on a local net vs0, which RV0 (1 kOhm x
rscale) ties to b0; the same for b1 (vs1, RV1). No DC current flows, so the bias of the
varactors is as before; vs0 and vs1 carry {cnet}. The half cells of cells/dotap.sp
(dotap_skewhc, dotap_skewov) have the same form. The line bench at every corner with it:
cells/dly_cell.sp's header.
