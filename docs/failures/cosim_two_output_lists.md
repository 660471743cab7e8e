# The controller's 47 outputs in d_cosim: a second output list was refused

**What failed.** With the band code of 0..248 the controller drives 40 band bits, and with
sel, cp_rst, pd_rst, locked and lol 47 outputs. One output port of 47 bits would hang
ngspice 45's Icarus shim (an output vector wider than 32 bits: the record "A d_cosim output
vector wider than 32 bits hung the simulation"), so rtl/dotap_ctrl_cosim.sv brought them
out as two ports (dhi, 24 bits; dlo, 23 bits), and benches/ctrl_cosim.inc first listed them
as two output lists in the XSPICE instance. ngspice stopped on the instance line: "Too many
connections -- expecting model name but encountered other tokens" (run
/work/runs/s7/C1/cosim, the first d16.log).

**Cause.** The d_cosim instance has one input list and one output list (and the inout
list, null here); the shim fills the module's output ports from the one output list in
their order of declaration.

**Fix.** One output list of 47 nodes: dhi's 24 (band[39] first) then dlo's 23. A test module
of that shape (two ports of 24 and 23 bits, every bit changing) read back every bit equal
to Icarus's own run at 19 sample times (run /work/runs/s7/C1/vec), and the wrapper's band
outputs read back as the decode of L = 16, 21, 144, 80 and 112 (run /work/runs/s7/C1/cosim,
check.txt).
