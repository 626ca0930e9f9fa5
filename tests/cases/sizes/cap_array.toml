# ----------------------------------------------------------------------
# cap_array.toml  second size of the capacitor array for the tests
# ----------------------------------------------------------------------

cell            = "cap_array"
unit_width_um   = 8.0
unit_length_um  = 10.0
rows            = 4
columns         = 3
groups          = 2
unit_space_um   = 2.0
shield_space_um = 1.8
strap_width_um  = 3.0
bus_width_um    = 2.5
ring_width_um   = 1.0
ring_gap_um     = 1.2
