# Behavioural stand-ins (benches/behav/)

Not product blocks. Each file holds one stand-in with the ports of the transistor block of
the same name in cells/ (kit.sp: the kit cells that cells/dotap.sp instantiates; tree.sp:
an ideal tile tree), and models.sp the XSPICE models that they share.
scripts/behav_loop.py composes the loop bench with any set of blocks taken from here and
the rest from cells/, so that the loop was closed on ideal blocks first and each block was
then swapped for transistors one at a time (`make behav`).

- dly_cell: an RC whose resistance follows vbn and the band, then a slicer,
  t_cell = (tc0 + tcb*band) * (vref/vbn)^ex.
- cp: ideal currents icp, soft-clamped at the rails; rst parks vctrl at 0.72 * vdd.
- pfd: XSPICE reset flops with a 15 ps reset delay; en low holds them reset.
- the others: slicers and selectors with small fixed delays.
The supply level is read from the vdd port.
