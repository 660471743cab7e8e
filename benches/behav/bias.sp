* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Bias: vbn follows vctrl; vbp mirrors it from the top rail.
.subckt bias vctrl vbn vbp vdd vss
Ebn vbn vss vctrl vss 1
Bbp vbp vss V = v(vdd,vss) - v(vctrl,vss)
.ends bias
