* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Delay cell: an RC whose resistance follows the control voltage and the band, then a
* slicer (its output through 1 kOhm into 1 fF, an edge of a few ps, so that no ideal source
* drives the next cell's gate). Delay ~ 0.69*R*C; R(vbn, band) is a fit of the form
* t_cell = (tc0 + tcb*band) * (vref/vbn)^ex, written as R = t/(0.69*cn). band = s/4, the
* sub-band s = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 in today's bands (a sub-band a quarter of a
* band; the fit itself is of the capacitor-bit bands and not refitted to the varactor bits).
.subckt dly_cell in out vbn vbp b0 b1 b2 b3 b4 vdd vss params: tc0=27p tcb=6.5p vref=0.49 ex=0.8 cn=1f
Bn vss n I = (v(vdd,vss)*(0.5+0.5*tanh((v(in,vss)-0.5*v(vdd,vss))/0.01)) - v(n,vss)) / ( ({tc0} + {tcb}*(0.25*v(b0,vss)/v(vdd,vss) + 0.5*v(b1,vss)/v(vdd,vss) + v(b2,vss)/v(vdd,vss) + 2*v(b3,vss)/v(vdd,vss) + 4*v(b4,vss)/v(vdd,vss))) * pwr({vref}/(0.05+sqrt(pow(v(vbn,vss)-0.05,2)+1e-4)),{ex}) / (0.69*{cn}) )
Cn n vss {cn}
Bo o vss V = v(vdd,vss)*(0.5+0.5*tanh((v(n,vss)-0.5*v(vdd,vss))/0.02))
Ro o out 1k
Co out vss 1f
.ends dly_cell
