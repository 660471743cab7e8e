# Dotap: a clock deskew buffer on ASAP7

Dotap is a clock deskew buffer for the per-tile clocks of a many-tile accelerator, on the
ASAP7 predictive FinFET kit at 0.7 V +-5 %, 0 to 100 C. It takes the tile's clock from the
global PLL at 2.0 to 4.0 GHz and returns the tile's clock tree aligned to it: a
delay-locked line of eight current-starved cells with switched-capacitor bands spans one
input period, and a tap multiplexer picks the phase that cancels the tree's insertion
delay (the multiplexed-delay-line deskew buffer of "High-Speed Clocking Deskewing
Architecture", D. Li, chapters 4 and 6). This is the first cut: every analog block as
transistors, the loop locked on transistors, a first-cut controller in SystemVerilog run
through d_cosim.

## Block diagram

```
 clk_in ──┬─► input stage ─► p0 ─►[c0]─► p1 ─► ... ─►[c7]─► p8        (vcdl: 8 x dly_cell, bands b[2:0] each)
          │                  │ ref                           │ fb
          │                  └──────────► pfd ◄──────────────┘
          │                               │ up/dn
          │                               ▼
          │          cp_rst (logic) ──►  cp ──► vctrl ──┬─► bias ─► vbn/vbp ─► every cell
          │                              ( CF to vss )  └─► vwin ─► vc_hi/vc_lo ─► logic
          │
          │          p0 ... p7 ─► mux8 (selects s[2:0] from the logic, retimed inside) ─► obuf ─► clk_out (20 fF)
          │                                                                                       │
          │                                                                                tile tree (fixture)
          │                                                                                       │
          ├──────────────► skew decision (clk_in sampled by a TSPC flop at the delayed return) ◄─ fb_in
          │                                   └─► late ─► logic (tap search)
          └─► div8 (TSPC) ─► clk_lg (250 to 500 MHz) ─► logic: rtl/dotap_ctrl.sv
                                                         (start-up, band search, tap search)
```

Blocks, one file each: cells/dly_cell.sp, bias.sp, cp.sp, pfd.sp, mux8.sp, div8.sp,
obuf.sp, vwin.sp; the levels above: cells/vcdl.sp (the line) and cells/dotap.sp (the
whole IP, with the filter capacitor, the decision flops and the loop-gain derivation).
Ports and conventions: docs/blocks.md. The controller: rtl/ (rtl/README.md).

## Results

RESULTS_TABLE

## Set-up and the two commands

The project needs, on PATH: `signoff` (the project's sign-off command; it judges the
benches against the locked limits), ngspice 45 with the kit's BSIM-CMG OSDI model,
Icarus Verilog, and Python 3 with the packages of requirements.txt (numpy, matplotlib).
The kit is found under $PDK_ROOT (asap7). Only a last line of `SIGNOFF PASS` from
`signoff run signoff/dotap.toml` is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, and is not a sign-off.

    make          # the locked loop at typical, 4.0 GHz, 200 ps tree: prints its figures
                  # and draws docs/plots/lock_4g_tt.png
    make test     # what CI runs (.ci/run): the whole signoff run, then signoff/pending

Both install the Python packages first (`make setup`) and build the controller for
d_cosim (`make rtl`). Other targets: `make plots` (both plots), `make behav` (the loop on
behavioural stand-ins, a design aid), `make clean`.

## Where things are

- cells/: the blocks (hand-written SPICE; each header gives topology, the reason for each
  size, and measured figures with the run that made them).
- benches/line.sp, benches/loop.sp (+ loop_post.py): the sign-off benches;
  benches/tree.sp: the tile-tree fixture; benches/blocks/: design benches of the blocks
  (`signoff sim benches/blocks/blocks.toml NAME --corner C`); benches/behav/: behavioural
  stand-ins (design aid only).
- rtl/: the controller and its Icarus testbench.
- signoff/dotap.toml: the sign-off configuration (includes the locked limits,
  signoff/dotap.limits.toml); signoff/pending: what is not met yet.
- docs/failures/: design failures met (what failed, cause, fix); docs/plots/: plots.
