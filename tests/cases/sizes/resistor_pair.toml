# ----------------------------------------------------------------------
# resistor_pair.toml  second size of the resistor pair for the tests
# ----------------------------------------------------------------------

cell              = "resistor_pair"
ratio             = [1, 1]
segments_per_unit = 4
join              = "parallel"
arrangement       = "interdigitated"
segment_width_um  = 2.0
segment_length_um = 1.5
segment_space_um  = 1.0
dummies_per_end   = 2
pad_length_um     = 2.0
track_width_um    = 2.0
ring_width_um     = 1.0
ring_gap_um       = 0.8
current_ma        = 2.0
