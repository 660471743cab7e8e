# The d_cosim wrapper's own parameter defaults overrode the controller's

**What failed.** Loop bench runs with the controller's L_START changed from 3 to 4 showed the
line starting at band code 3 (the band outputs at reset decoded to 3).

**Cause.** rtl/dotap_ctrl_cosim.sv declared the controller's parameters again, with their
old defaults, and passed them down: the product's settings then lived in two files, and the
simulated one was the stale copy.

**Fix.** The wrapper has no parameters: it instantiates dotap_ctrl with the controller's own
defaults, which are the product's settings.
