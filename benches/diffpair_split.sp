diffpair current split
* ----------------------------------------------------------------------
* diffpair_split.sp  collector current split at zero input
* ----------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.include ../build/spice/diffpair.spice

.param vdd   = 3.3
.param vcm   = 1.5
.param itail = 6m
.param re    = 14
.param rload = 470

* ---------------------------------------------------------------- supply and input

Vdd  vdd 0 {vdd}
Vb1  b1  0 {vcm}
Vb2  b2  0 {vcm}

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
op
let split_pct     = 100 * (i(vm1) - i(vm2)) / (i(vm1) + i(vm2))
let split_abs_pct = abs(split_pct)
print split_pct split_abs_pct
.endc

.end
