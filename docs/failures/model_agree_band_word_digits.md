# Bench agreement's record of the band word would lose bits at 40 band bits

**What failed.** Found in review of benches/model/agree.sp for the line of five band bits a
cell (issue 14, part 2), before any run of it: the deck records the band word as one
behavioural source, bword = 1e-6 * sum(2^k band_k), and model/bench.py's check_rule reads the
word back from agree.dat as round(bword * 1e6) at each falling edge of clk_lg, to check the
rule of the step (locked, band word and sel held for 8 samples) on the transistors' own
record. With 24 band bits the word is below 2^24 = 1.7e7 and wrdata's 11 significant digits
hold it exactly; with 40 bits it reaches 2^40 - 1 = 1.1e12, 13 digits, so two words that
differ only in their low bits (a drift step of cell 0 between codes 8s and 8s + 1 changes
bit 0 of a word near 2^39 when every cell is in sub-band 16 or above) would read the same.

**Cause.** The record's encoding was sized for the band word of 24 bits.

**Fix.** Two sources, bword (bits 0 to 19) and bwordh (bits 20 to 39), each / 1e6, both in
agree.dat; check_rule sums them (bwordh's source is 0 on a line of 24 bits). Each half is
below 2^20 = 1048576, 7 digits.
