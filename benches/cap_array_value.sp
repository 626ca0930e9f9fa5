cap_array group capacitance
* ----------------------------------------------------------------------
* cap_array_value.sp  group and top-plate capacitance at 1 GHz
* ----------------------------------------------------------------------

.lib cornerCAP.lib cap_typ
.include ../build/spice/cap_array.spice

* ---------------------------------------------------------------- pins

* every pin is held at 0 V by a source that reads its current
Vt1 t1 0 dc 0 ac 0
Vb1 b1 0 dc 0 ac 0
Vt2 t2 0 dc 0 ac 0
Vb2 b2 0 dc 0 ac 0

Xdut t1 b1 t2 b2 0 cap_array

* ---------------------------------------------------------------- measure

* One top plate at a time carries 1 V of AC. The current that leaves the
* DUT through its own bottom plate gives the group capacitance, and the rest
* of the current into the top plate is its shunt to every other pin.
.control
set num_threads = 1
let freq = 1e9
let omega = 2 * pi * freq

alter vt1 acmag = 1
ac lin 1 $&freq $&freq
let group1 = imag(i(vb1)) / omega
let total1 = -imag(i(vt1)) / omega
set first = $curplot

alter vt1 acmag = 0
alter vt2 acmag = 1
ac lin 1 $&freq $&freq
let group2 = imag(i(vb2)) / omega
let total2 = -imag(i(vt2)) / omega
let group1 = {$first}.group1
let total1 = {$first}.total1

let cap_1_pf         = 1e12 * group1
let cap_2_pf         = 1e12 * group2
let cap_min_pf       = 1e12 * min(group1, group2)
let cap_max_pf       = 1e12 * max(group1, group2)
let cap_diff_pct     = 200 * (group1 - group2) / (group1 + group2)
let cap_diff_abs_pct = abs(cap_diff_pct)
let shunt_1_ff       = 1e15 * (total1 - group1)
let shunt_2_ff       = 1e15 * (total2 - group2)
let shunt_max_ff     = max(shunt_1_ff, shunt_2_ff)
let shunt_diff_ff    = abs(shunt_1_ff - shunt_2_ff)
print cap_1_pf cap_2_pf cap_min_pf cap_max_pf cap_diff_pct cap_diff_abs_pct
print shunt_1_ff shunt_2_ff shunt_max_ff shunt_diff_ff
.endc

.end
