# The harmonic detector read one period at three

What failed: the first cut of the harmonic detector (dotap_hdet of cells/dotap.sp until
issue 13: clk_in's level sampled by one TSPC flop at p4's falling edge, 11 transistors)
reads 1 ("the line spans one period") with the line at three periods, and samples on
clk_in's edge at four. Its block deck (benches/blocks/lockdet.sp, part B) tried one period
at 4.0 and 2.0 GHz and two periods at 4.0 GHz only, and read those right at every corner.

Cause: one sample of clk_in can only tell a phase. The sample falls about (5/8) D + T/2
after clk_in's rise (the input stage, four cells, half a period): phase 0.125 at D = T
(high: 1), 0.75 at 2T (low: 0), 0.375 at 3T (high: 1, the same reading as one period),
and 0 at 4T (on the edge). No single instant derived from the line separates one period
from every odd multiple.

Fix: read several taps at one reference edge and AND a pattern that holds only near one
period (dotap_hdet as issue 13 part 2 has it): at p8's rise tap k holds clk_in's level
from (8 - k) D / 8 earlier, and "p2, p3 low, p6, p7 high" holds for r = D / T from about
0.7 to 1.2 and for no r from there up to 8. The block bench benches/blocks/hdet.sp holds
the line at D = r T for r = 0.9 to 4.4 at 4.0 and 2.0 GHz at every corner (its figures
are in cells/dotap.sp's dotap_hdet header).
