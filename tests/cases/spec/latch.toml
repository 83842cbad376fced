cell = "ix_lat_x1"
kind = "latch"
load_ff = 10.0

[devices]
length = 0.13
nmos_width = 0.64
pmos_width = 0.92
