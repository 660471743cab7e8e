# The logic bench's case list drew a seed even where a case gave its own

**What failed.** Writing the cases for the band code of 8 bits (tests/logic/cases.py, issue
14, part 2): the start codes grew from 57 (every code 0 to 56) to 65 (every fourth code 0 to
248, and 17 and 247), and the 8 new start cases and force_band_limit were given seeds of
their own draws so that every case of before kept its seed. The regenerated list still
changed the seed of every case after the start codes (compared field by field with the list
of 0570d0c: start_4g_scan_edge 835953 -> 218611, and so on).

**Cause.** add() set the seed with kw.setdefault("seed", rng.randint(...)): the default is
evaluated, and rng drawn, whether or not the case gives a seed, so each case added with its
own seed still moved rng one draw.

**Fix.** add() draws from rng only when the case gives no seed. The list then differs from
0570d0c's only where the cases were re-derived (the start codes, the forced codes times four,
the far and glitch cases' codes at L_START, the mid-walk clear's walk of 40).
