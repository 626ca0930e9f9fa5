diffpair input offset
* ----------------------------------------------------------------------
* diffpair_offset.sp  input offset of the npn13G2 pair
* ----------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ_mismatch
.include ../build/spice/diffpair.spice

.param vdd   = 3.3
.param vcm   = 1.5
.param itail = 6m
.param re    = 14
.param rload = 470

* ---------------------------------------------------------------- supply and input

Vdd  vdd 0 {vdd}
Vcm  cm  0 {vcm}

* Vin is swept in millivolts, so the 0.5m gains put v(b1, b2) in volts
* and the crossing is read in millivolts without a second measure.
Vin  in 0 0
Ep   b1 cm in 0  0.5m
En   b2 cm in 0 -0.5m

* ---------------------------------------------------------------- pair

Rl1  vdd l1 {rload}
Rl2  vdd l2 {rload}
Vm1  l1  c1 0
Vm2  l2  c2 0

Xdut c1 c2 b1 b2 e1 e2 0 diffpair

* degeneration and common tail
Re1  e1 t {re}
Re2  e2 t {re}
It   t  0 {itail}

* ---------------------------------------------------------------- measure

.control
dc Vin -15 15 0.1
meas dc offset_mv when i(vm1)=i(vm2)
.endc

.end
