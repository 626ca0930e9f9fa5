VGA gain difference between two instances
* ----------------------------------------------------------------------
* vga_pair.sp  code-15 gain of two instances at 1 GHz
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include ../build/spice/vga.spice

.param vdd = 3.3

* ---------------------------------------------------------------- supply and code

Vdd  vdd 0 {vdd}
Vsel sel 0 {vdd}

* ---------------------------------------------------------------- two instances

* each from its own source, split evenly about ground, behind 50 ohm resistors
Vsa  sa  0   dc 0 ac 1
Epa  spa 0   sa 0  0.5
Ena  sna 0   sa 0 -0.5
Rpa  spa inpa 50
Rna  sna inna 50
Cla  outpa outna 200f
Xa   vdd 0 inpa inna outpa outna sel sel sel sel vga

Vsb  sb  0   dc 0 ac 1
Epb  spb 0   sb 0  0.5
Enb  snb 0   sb 0 -0.5
Rpb  spb inpb 50
Rnb  snb innb 50
Clb  outpb outnb 200f
Xb   vdd 0 inpb innb outpb outnb sel sel sel sel vga

* ---------------------------------------------------------------- measure

.control
ac lin 1 1g 1g
let gain_a = db((v(outpa) - v(outna)) / (v(inpa) - v(inna)))
let gain_b = db((v(outpb) - v(outnb)) / (v(inpb) - v(innb)))
let delta = gain_a - gain_b
echo "gain_a_db = $&gain_a"
echo "gain_b_db = $&gain_b"
echo "gain_delta_db = $&delta"
.endc

.end
