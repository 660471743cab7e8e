* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Window monitor: hi above 0.70*vdd, lo below 0.40*vdd.
.subckt vwin vctrl hi lo vdd vss
Bh hi vss V = v(vdd,vss)*(0.5+0.5*tanh((v(vctrl,vss)-0.70*v(vdd,vss))/0.003))
Bl lo vss V = v(vdd,vss)*(0.5+0.5*tanh((0.40*v(vdd,vss)-v(vctrl,vss))/0.003))
.ends vwin
