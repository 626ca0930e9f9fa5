# ----------------------------------------------------------------------
# guard_ring.toml  second size of the ring for the tests
# ----------------------------------------------------------------------

cell             = "guard_ring"
region_width_um  = 6.0
region_height_um = 32.5
ring_width_um    = 1.2
