# ----------------------------------------------------------------------
# diffpair.toml  second size of the pair for the tests
# ----------------------------------------------------------------------

cell            = "diffpair"
nx              = 2
units_per_side  = 12
rows            = 2
dummies_per_end = 1
ring_width_um   = 0.8
ring_gap_um     = 0.6
tail_ma         = 6.0
feed_width_um   = 8.0
