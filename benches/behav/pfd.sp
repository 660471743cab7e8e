* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Phase-frequency detector: two XSPICE reset flops, a 15 ps reset delay (bh_and), and en
* low holding both in reset.
.subckt pfd ref fb en up dn vdd vss
Aad [ref fb en] [dref dfb den] bh_adc
Afu one dref null rs dup null bh_ff
Afd one dfb null rs ddn null bh_ff
Aand [dup ddn] rq bh_and
Aor [rq nen] rs bh_or
Anot den nen bh_inv
Aone one bh_one
Ada [dup ddn] [up dn] bh_dac
.ends pfd
