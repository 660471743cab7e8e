* the first cut's decision: a kit flop on the pfd's outputs (D = up, CLK = dn)
Xlate 0 vdd dn up late_b DFFHQNx1_ASAP7_75t_R
Xlatei 0 vdd late_b late INVx1_ASAP7_75t_R
