# ----------------------------------------------------------------------
# vga_tail_4ma.toml  the shipped VGA with a 4 mA tail
# ----------------------------------------------------------------------

cell         = "vga"

# The tail, the steering array and every DC wire follow tail_ma. The
# ladder current is also the mirror reference, so the mirror ratio is
# tail_ma / reference_ma.
tail_ma      = 4.0
reference_ma = 0.2

# base feeds the load at every code; f0 to f3 follow S0 to S3
fingers = [
    { name = "base", weight = 2 },
    { name = "f0",   weight = 1 },
    { name = "f1",   weight = 2 },
    { name = "f2",   weight = 4 },
    { name = "f3",   weight = 8 },
]

# ---------------------------------------------------------------- input pair

[pair]
nx              = 2
units_per_side  = 8
rows            = 2
dummies_per_end = 1
ring_width_um   = 0.8
ring_gap_um     = 0.6
feed_width_um   = 8.0

# emitter to tail, one resistor a side
[degeneration]
ratio             = [1, 1]
segments_per_unit = 6
join              = "parallel"
arrangement       = "mirrored"
segment_width_um  = 3.0
segment_length_um = 0.55
segment_space_um  = 0.9
dummies_per_end   = 1
pad_length_um     = 2.5
track_width_um    = 2.5
ring_width_um     = 0.8
ring_gap_um       = 0.6

# ---------------------------------------------------------------- input network

# INP and INN to the bases, bottom plates on the pins
[coupling]
unit_width_um   = 13.0
unit_length_um  = 13.0
rows            = 4
columns         = 4
groups          = 2
unit_space_um   = 1.8
shield_space_um = 1.64
strap_width_um  = 4.0
bus_width_um    = 3.0
ring_width_um   = 0.8
ring_gap_um     = 1.0

# VCM to each base
[bias]
ratio             = [1, 1]
segments_per_unit = 2
join              = "series"
arrangement       = "interdigitated"
segment_width_um  = 0.5
segment_length_um = 4.8
segment_space_um  = 0.9
dummies_per_end   = 1
pad_length_um     = 1.0
track_width_um    = 0.5
ring_width_um     = 0.8
ring_gap_um       = 0.6

# ---------------------------------------------------------------- steering and load

[steering]
nx              = 1
dummies_per_end = 1
ring_width_um   = 0.8
ring_gap_um     = 0.6
x_bus_width_um  = 2.0
bus_width_um    = 0.5
line_width_um   = 0.6
supply_strap_um = 3.0
supply_bar_um   = 2.5

[switch]
unit_width_um           = 4.0
pass_length_um          = 0.4
inverter_nmos_width_um  = 1.0
inverter_nmos_length_um = 0.45
inverter_pmos_width_um  = 1.0
inverter_pmos_length_um = 0.4
track_width_um          = 0.4
strap_width_um          = 1.0

# VDD to OUTN and OUTP
[load]
ratio             = [1, 1]
segments_per_unit = 6
join              = "parallel"
arrangement       = "mirrored"
segment_width_um  = 3.0
segment_length_um = 1.7
segment_space_um  = 0.9
dummies_per_end   = 1
pad_length_um     = 2.5
track_width_um    = 2.5
ring_width_um     = 0.8
ring_gap_um       = 0.6

# ---------------------------------------------------------------- bias

[tail]
finger_width_um    = 10.0
length_um          = 2.0
unit_fingers       = 4
ref_units          = 1
rows               = 3
dummy_fingers      = 2
ring_width_um      = 0.8
ring_gap_um        = 0.6
bus_width_um       = 2.0
track_width_um     = 0.6
strap_width_um     = 1.0
out_strap_width_um = 3.75
legs               = [1, 2, 4, 8, 16]

# VDD to VBH (A) and VBH to VBL (B)
[ladder_top]
ratio             = [7, 4]
segments_per_unit = 1
join              = "series"
arrangement       = "interdigitated"
segment_width_um  = 1.0
segment_length_um = 1.1
segment_space_um  = 0.9
dummies_per_end   = 1
pad_length_um     = 1.0
track_width_um    = 0.5
ring_width_um     = 0.8
ring_gap_um       = 0.6

# VBL to VCM (A) and VCM to the mirror reference (B)
[ladder_bottom]
ratio             = [13, 6]
segments_per_unit = 1
join              = "series"
arrangement       = "interdigitated"
segment_width_um  = 1.0
segment_length_um = 1.1
segment_space_um  = 0.9
dummies_per_end   = 1
pad_length_um     = 1.0
track_width_um    = 0.5
ring_width_um     = 0.8
ring_gap_um       = 0.6

# VBH, VBL and VCM to VSS
[decoupling]
unit_width_um   = 13.0
unit_length_um  = 13.0
rows            = 3
columns         = 4
groups          = 3
unit_space_um   = 1.8
shield_space_um = 1.64
strap_width_um  = 4.0
bus_width_um    = 3.0
ring_width_um   = 0.8
ring_gap_um     = 1.0
