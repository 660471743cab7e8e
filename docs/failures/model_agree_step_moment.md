# The agreement bench's phase step: the two sides stepped at different kinds of moment

**What failed.** Bench agreement gave no figure at ss_hot: it stopped because the two sides'
band codes at the step differed (transistors 4, model 3; fresh clone of 31353fc, `signoff sim
signoff/dotap.toml agreement --corner ss_hot`, and the design runs of "model_agreement,
attempt 4"). At the other corners the codes agreed, but the transistors were not yet locked
at the step (their lock detector set locked about 2 ns after it) and their tap search was
still moving sel, while the model was locked with its tap chosen.

**Cause.** The two sides did not take the step by one rule. The transistor deck started near
lock in code 4, was released at 0.01 ns and took the step at a fixed 20 ns; the model started
from reset and took it at a fixed 300 ns, long after its lock. At ss_hot the controller's
drift tracking moves the loop from code 4 to code 3 after lock (in the loop bench about 8 ns
after lock): the model had made that step by 300 ns, the transistors had not by 20 ns.

**Fix.** One rule of the step on both sides ("The edge-by-edge model and its parameters",
bench agreement): the step is armed at the first falling edge of clk_lg with 8 held samples
in a row (locked 1, band word and sel unchanged from the sample before; 8 = BLANK + DWELL,
the least spacing of two drift steps) and taken at the next falling edge of the shifted
source. The transistor deck does it with a trigger in XSPICE digital inside the bench and
stops by count after the window; the model with the same function (model/response.py's
first_held) on its per-cycle record; the bench checks the deck's trigger against the rule on
the deck's own record. Measured at ss_hot by the run new_ss_hot of "model_agreement,
attempt 5": the transistors locked at 20.5 ns, made the drift step 4 -> 3 and armed at
45.5 ns; the model armed 48.1 ns after its release; both in code 3 at the step, both locked,
vctrl 6.6 mV apart, sel 2 against 5. The bench still fails when the codes differ.
