* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Delay cell: an RC whose resistance follows the control voltage and the band, then a
* slicer (its output through 1 kOhm into 1 fF, an edge of a few ps, so that no ideal source
* drives the next cell's gate). Delay ~ 0.69*R*C; R(vbn, band) is a fit of the form
* t_cell = (tc0 + tcb*band) * (vref/vbn)^ex, written as R = t/(0.69*cn).
.subckt dly_cell in out vbn vbp b0 b1 b2 vdd vss params: tc0=27p tcb=6.5p vref=0.49 ex=0.8 cn=1f
Bn vss n I = (v(vdd,vss)*(0.5+0.5*tanh((v(in,vss)-0.5*v(vdd,vss))/0.01)) - v(n,vss)) / ( ({tc0} + {tcb}*(v(b0,vss)/v(vdd,vss) + 2*v(b1,vss)/v(vdd,vss) + 4*v(b2,vss)/v(vdd,vss))) * pwr({vref}/(0.05+sqrt(pow(v(vbn,vss)-0.05,2)+1e-4)),{ex}) / (0.69*{cn}) )
Cn n vss {cn}
Bo o vss V = v(vdd,vss)*(0.5+0.5*tanh((v(n,vss)-0.5*v(vdd,vss))/0.02))
Ro o out 1k
Co out vss 1f
.ends dly_cell
