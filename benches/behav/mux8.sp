* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Tap multiplexer: the select bits pick one tap (no retiming in the stand-in).
.subckt mux8 p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 out vdd vss
Bsel k vss V = (v(s0,vss)>0.5*v(vdd,vss)) + 2*(v(s1,vss)>0.5*v(vdd,vss)) + 4*(v(s2,vss)>0.5*v(vdd,vss))
Bo out vss V = v(p0,vss)*(abs(v(k,vss)-0)<0.5) + v(p1,vss)*(abs(v(k,vss)-1)<0.5) + v(p2,vss)*(abs(v(k,vss)-2)<0.5) + v(p3,vss)*(abs(v(k,vss)-3)<0.5) + v(p4,vss)*(abs(v(k,vss)-4)<0.5) + v(p5,vss)*(abs(v(k,vss)-5)<0.5) + v(p6,vss)*(abs(v(k,vss)-6)<0.5) + v(p7,vss)*(abs(v(k,vss)-7)<0.5)
.ends mux8
