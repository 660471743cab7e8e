* Behavioural stand-in (not a product block): see benches/behav/README.md.
* The kit cells that cells/dotap.sp instantiates (kit port order: VSS VDD first).
.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN
Aad [CLK D] [dclk dd] bh_adc
Aff dd dclk null null null dqn bh_ff
Ada [dqn] [QN] bh_dac
.ends
.subckt DFFLQNx1_ASAP7_75t_R VSS VDD CLK D QN
Aad [CLK D] [dclk dd] bh_adc
Ainv dclk nclk bh_inv
Aff dd nclk null null null dqn bh_ff
Ada [dqn] [QN] bh_dac
.ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
Aad [A] [da] bh_adc
Ainv da dy bh_inv
Ada [dy] [Y] bh_dac
.ends
