* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Tile tree: an ideal delay of tps picoseconds (a matched lossless line) and a slicer.
.subckt tree in out vdd vss params: tps=200
Ee e vss in vss 1
T1 e vss d vss Z0=1k TD={tps*1p}
Rt d vss 1k
Bo out vss V = v(vdd,vss)*(0.5+0.5*tanh((v(d,vss)-0.5*v(vdd,vss))/0.01))
.ends tree
