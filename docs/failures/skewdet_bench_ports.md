# The skew decision bench no longer loaded after the line's port change

**What failed.** benches/blocks/skewdet.sp instanced vcdl with its old port list (up to
p1b p4b) and the first harmonic detector (`Xhd in p4b hdq`), both changed when dotap_hdet
came in (vcdl gained dd2, dd3, dd6, dd7 and mdum; dotap_hdet reads those). The bench's last
runs (/work/runs/skd/sk_C) were made before that change; from then on its vcdl instance had
five nodes fewer than the subcircuit's ports and its harmonic detector three nodes fewer
(read from the files at e6704bd; that version was not run again).

**Cause.** The integration that changed vcdl's ports updated every vcdl instance that a
sign-off bench runs; this design bench is in benches/blocks/blocks.toml only.

**Fix.** The bench instances vcdl with its present ports and dotap_hdet on the detector
dummies as dotap does (ct = 0.25 fF), so the line carries the IP's loads; it now measures
dotap_skewhc and dotap_skewov (dotap_skewdec left the IP with issue 13). Its figures from
then on are those of the runs /work/runs/A/sk_C (dotap_skewhc's header).
