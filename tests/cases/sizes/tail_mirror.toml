# ----------------------------------------------------------------------
# tail_mirror.toml  second size of the tail mirror for the tests
# ----------------------------------------------------------------------

cell               = "tail_mirror"
finger_width_um    = 8.0
length_um          = 1.0
unit_fingers       = 2
ref_units          = 1
ratio              = 30
rows               = 5
dummy_fingers      = 3
ring_width_um      = 1.0
ring_gap_um        = 0.8
bus_width_um       = 1.5
track_width_um     = 0.6
strap_width_um     = 1.0
out_strap_width_um = 2.0
reference_current_ma = 0.1
legs               = [1, 2, 4, 8, 16]
