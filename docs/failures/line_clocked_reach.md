# The clocked line does not hold 3T at 4.0 GHz: its taps stop toggling

What failed: the harmonic detector's block bench (benches/blocks/hdet.sp) could not hold
the line at D = 2.5 T, 3 T, 3.5 T, 4 T or 4.4 T at 4.0 GHz, though the line's single-edge
delay reaches them (band 7 at 0.30 * vdd: 1384 ps at tt, 1661 ps at ss_hot, runs
/work/runs/hdet/b4_tt and b4_ss_hot). At tt, with the input clocked at 4.0 GHz and the band
and vctrl that give 2.5 T on a single edge, the clocked line's delay p0 -> p8 read 2.18 T;
lowering vctrl to lengthen it gave 2.31 T with the taps' swing shrinking (p8's low level
at 0.16 * vdd), and the next step left p3 to p8 static (p4 swinging 0.36 to 0.70 V, p5 to p8
stuck high): the half-period pulses died in the line. The same at ss_hot (2.20 T held at
most). At 2.0 GHz the clocked line held 2.50 T at tt and 2.47 T at most at ss_hot.

Cause: a starved cell whose delay exceeds about a third of the period (72 ps at tt,
4.0 GHz) has output edges too slow for a half-period pulse to reach full swing before it
turns; each cell then narrows the pulse and the line swallows it. The single-edge tables
(the line bench, the model's line) see no such limit.

What it means: with a clock the line can sit at 2T but not at 3T or 4T, at 4.0 GHz at tt
and ss_hot; the model (single-edge tables) can put the line at 4.4 T where the transistor
line passes no clock (issue 13's step_up: "the line wanders between 2 and 4.4 periods" is
the model's). The harmonic detector's bench reads every case that the clocked line holds
and prints the others (clk = 0); the cell's header has the table per corner.

Fix: none needed in the detector. The model's line could learn the clocked limit (not done
here).
