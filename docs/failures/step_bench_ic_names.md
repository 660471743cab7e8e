# The phase-step bench's start state named the line's dummies inside vcdl

**What failed.** benches/blocks/step.sp (the whole IP from a 2.0 GHz lock through the step
to 4.0 GHz) set its start state with `.ic` on v(xip.xline.dd2), v(xip.xline.dd3),
v(xip.xline.dd6), v(xip.xline.dd7) and v(xip.xline.mdum). Since dotap_hdet came in, those
nodes are vcdl's ports and are named at dotap's level (xip.dd2 and so on, as
benches/loop.sp names them), so ngspice stopped on the deck's `.ic` line (".ic syntax error",
a parse of the deck without its analysis, /work/runs/A/loadchk/step.sp before the fix).

**Cause.** The integration that brought the ports renamed the nodes in benches/loop.sp's
start state and not in this design bench's copy of it.

**Fix.** The `.ic` line names xip.dd2, xip.dd3, xip.dd6, xip.dd7 and xip.mdum (xip.xline.dd5
stays inside vcdl); the parse check then passes (/work/runs/A/loadchk). The bench itself was
not run here.
