# The controller's testbench crashed Icarus (vvp segmentation fault)

**What failed.** With the lock detector's cases added, `vvp -n` on rtl/tb/tb_dotap_ctrl.sv
ended with a segmentation fault (exit 139) and no summary line, twice: first in the drift
cases, where the reference lock detector reported its first loss, then in the register
case. A crash is a failed run (no pass is printed), but it hid which check was reached.

**Cause.** Icarus 13 constructs that its run time does not survive in automatic tasks:
a conditional operator choosing between two string literals of different lengths as an
argument of `$sformatf` (the loss message: "harmonic" or "out of window"), and unpacked
arrays of an automatic task filled by assignment patterns (`'{...}`) or passed element by
element as a task's output argument (the register case's tables).

**Fix.** The message takes a string variable set by an `if`; the register case computes
its per-register values with conditionals and keeps the read-back values in a packed
vector. The run then completes (cases = 170, failures = 0). Under `script` (a terminal)
the output is line-buffered, which shows the last case reached if a crash recurs.
