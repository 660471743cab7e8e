* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Output buffer: two slicers around a 10 ps RC.
.subckt obuf in out vdd vss
Bs s vss V = v(vdd,vss)*(0.5+0.5*tanh((v(in,vss)-0.5*v(vdd,vss))/0.01))
Rs s o 10k
Cs o vss 1.44f
Bo out vss V = v(vdd,vss)*(0.5+0.5*tanh((v(o,vss)-0.5*v(vdd,vss))/0.01))
.ends obuf
