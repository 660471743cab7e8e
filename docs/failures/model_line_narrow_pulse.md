# The model's line test lost its pulse at the slow corners

**What failed.** In the fresh-clone run of a44f9ff, the benches model and agreement failed
at ss_hot and ss_cold ("line_100: ... Error": `meas tran dr ... out of interval`, log
build/signoff/dotap/spec/model/ss_hot/measure/line_100.log): in band 0 at vctrl = vdd,
100 C, p8 never rose.

**Cause.** Each point of benches/model/line.sp sends one input pulse whose falling edge
follows the rising edge by half the line's expected delay. For a band's first point the
expected delay is a low estimate (90 ps + 35 ps a band, below the fastest line at every
corner, so that the step cap is safe), so the pulse was about 45 ps wide in band 0, while
the line there is about 240 ps at ss_hot, 100 C: the starved cells shrank the pulse (27 ps
at p4) until it died before p8. At tt (148 ps) it had survived, so the design runs at tt
did not show it.

**Fix.** For a band's first point the falling edge follows by the whole estimate (a pulse
of about 90 ps in band 0); the later points keep half of the previous point's measured
delay, as before. The first point's falling-edge readings (vctrl = vdd) are taken with
the falling edge later than at lock; vctrl = vdd lies outside the control window.
