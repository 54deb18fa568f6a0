# ------------------------------------------------------------------
# sizes.toml : small sizes file for the size-check tests
# ------------------------------------------------------------------

[pair_cell.pair]
model   = "sky130_fd_pr__pfet_01v8_lvt"
w       = 5.0
l       = 1.0
units   = 2
devices = 2

[pair_cell.load]
model   = "sky130_fd_pr__res_xhigh_po_0p35"
w       = 0.35
l       = 27.15
units   = 1
devices = 2

[pair_cell.cin]
model   = "sky130_fd_pr__cap_mim_m3_1"
w       = 18.45
l       = 18.45
units   = 2
devices = 1
