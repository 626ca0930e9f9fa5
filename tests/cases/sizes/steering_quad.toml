# ----------------------------------------------------------------------
# steering_quad.toml  second size of the steering array for the tests
# ----------------------------------------------------------------------

cell            = "steering_quad"
nx              = 1
dummies_per_end = 1
ring_width_um   = 0.8
ring_gap_um     = 0.6
side_ma         = 3.0
x_bus_width_um  = 2.0
bus_width_um    = 0.5
line_width_um   = 0.6
supply_strap_um = 3.0
supply_bar_um   = 2.5

fingers = [
    { name = "base", weight = 2 },
    { name = "f0",   weight = 1 },
    { name = "f1",   weight = 2 },
    { name = "f2",   weight = 4 },
    { name = "f3",   weight = 8 },
    { name = "f4",   weight = 16 },
]
