* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Divider by 8 (XSPICE frequency divider).
.subckt div8 clk out vdd vss
Aad [clk] [dclk] bh_adc
Adiv dclk dout bh_div
Ada [dout] [out] bh_dac
.ends div8
