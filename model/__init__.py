"""Dotap's edge-by-edge model: core (the analog part), loop and tb_loop (the closed loop with
the real controller through cocotb), and the model bench's own scripts."""
