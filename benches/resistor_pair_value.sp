resistor pair values and ratio
* ----------------------------------------------------------------------
* resistor_pair_value.sp  values and ratio of the two resistors
* ----------------------------------------------------------------------

.lib cornerRES.lib res_typ
.include ../build/spice/resistor_pair.spice

.param itest = 3m
.param vtail = 0.6

* RA / RB that the design file asks for
.csparam nominal = 1

* ---------------------------------------------------------------- pair

* 3 mA into each resistor, both returned to the tail level
Vt  t  0  {vtail}
Ia  0  a1 {itest}
Ib  0  b1 {itest}

Xdut a1 t b1 t 0 resistor_pair

* ---------------------------------------------------------------- measure

.control
op
let ra = (v(a1) - v(t)) / @ia[dc]
let rb = (v(b1) - v(t)) / @ib[dc]
let ratio = ra / rb
let error = 100 * (ratio / nominal - 1)
echo "ra_ohm = $&ra"
echo "rb_ohm = $&rb"
echo "ratio = $&ratio"
echo "ratio_err_pct = $&error"
.endc

.end
