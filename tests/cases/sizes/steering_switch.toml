# ----------------------------------------------------------------------
# steering_switch.toml  second size of the switches for the tests
# ----------------------------------------------------------------------

cell                    = "steering_switch"
unit_width_um           = 3.0
pass_length_um          = 0.5
inverter_nmos_width_um  = 0.8
inverter_nmos_length_um = 0.5
inverter_pmos_width_um  = 1.5
inverter_pmos_length_um = 0.45
track_width_um          = 0.35
strap_width_um          = 0.8
unit_base_current_ua    = 3.0

fingers = [
    { name = "base", weight = 2 },
    { name = "f0",   weight = 1 },
    { name = "f1",   weight = 2 },
    { name = "f2",   weight = 4 },
]
