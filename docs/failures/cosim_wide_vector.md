# A d_cosim output vector wider than 32 bits hung the simulation

**What failed.** The first d_cosim wrapper of the controller brought out the register
read port with the band, select and status bits as one output vector of 38 bits; ngspice
with Icarus (simulation="ivlng") hung, its main thread spinning at the time of a change.

**Cause.** ngspice 45's Icarus shim hangs when an output vector wider than 32 bits drives
a 1 on any of its bits N-32 to 31 (with 38 bits: bits 6 to 31 hang, bits 0 to 5 and 32
to 37 work; 30- and 32-bit vectors work on every bit). Its source was not read; the rule
is what the runs showed.

**Fix.** rtl/dotap_ctrl_cosim.sv brings out 30 bits (band[23:0], sel[2:0], cp_rst,
locked, lol) and ties off the register block in ngspice: reg_rdata is read by the RTL
bench (rtl/tb/tb_dotap_ctrl.sv), not by the transistor benches.
