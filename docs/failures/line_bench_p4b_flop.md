# Line bench: the harmonic detector's flop as p4b's load stopped a transient

What failed: with p4b (vcdl's detector dummy output on p4) loaded in benches/line.sp by the
harmonic detector's TSPC flop itself (div8_ff, ck = p4b, d = the input clock, on the
stand-ins' supply), four of the 56 table transients stopped at tt with "Timestep too
small" (trouble with node vbp): band 6 at 0.60 and 0.50 of vdd, band 7 at 0.50 and 0.45,
each as p4 rose and p4b fell. max_delay_ps read 0 and band_overlap_pct -62 %.

Cause: a numerical stop of the bench's trap integration as the flop's clock falls slowly
(p4b at the slow bands) while its precharge node b and output node rise; the same point
(band 6, 0.60 * vdd, the same stop time and step) ran to the end with the flop under gear
(592.0 ps) and, under trap, with a 0.3 fF capacitor in the flop's place (590.1 ps). The
circuit is not at fault.

Fix: the line bench loads p4b with a capacitor equal to that flop's clock pin, 0.32 fF
(the charge the pin draws over a full swing of ck at tt, 0.30 to 0.33 fF times vdd, d
high or low), like the 0.5 fF that stands for the enable flop's clock pin on p1b. The
lock detector's block deck (benches/blocks/lockdet.sp), which holds the flop itself on
the line, integrates with gear.
