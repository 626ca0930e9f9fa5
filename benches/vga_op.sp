VGA operating point at gain codes 0 and 15
* ----------------------------------------------------------------------
* vga_op.sp  supply current, device voltages and base levels
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/spice/vga.spice
.include vga_truth_table.inc

.param vdd = 3.3

* ---------------------------------------------------------------- supply, source and load

Vdd  vdd 0 {vdd}

* one ideal source, split evenly about ground, behind two 50 ohm resistors
Vs   s  0  dc 0 ac 1
Ep   sp 0  s 0  0.5
En   sn 0  s 0 -0.5
Rsp  sp inp 50
Rsn  sn inn 50

Cl   outp outn 200f

* ---------------------------------------------------------------- gain code

* Codes 0 and 15 are the two points of one DC sweep of Vcode, so that
* code 15 starts from the operating point of code 0. Solved from scratch,
* an operating point needed gmin stepping, and at some tail currents at
* 85 C gmin and source stepping both failed (the npn13G2 self-heating node
* went to NaN). Code 0 is still solved from scratch. The other codes'
* base levels are checked once a corner by the compression bench.
.param sel_c0 = 0  sel_c15 = 0

Vcode   code   0 0
Bselect select 0 V = pwl(v(code), 0, {sel_c0}, 15, {sel_c15})
Bs0     s0     0 V = {vdd} * (floor(v(select) + 0.5) - 2 * floor((v(select) + 0.5) / 2))
Bs1     s1     0 V = {vdd} * (floor((v(select) + 0.5) / 2) - 2 * floor((v(select) + 0.5) / 4))
Bs2     s2     0 V = {vdd} * (floor((v(select) + 0.5) / 4) - 2 * floor((v(select) + 0.5) / 8))
Bs3     s3     0 V = {vdd} * (floor((v(select) + 0.5) / 8) - 2 * floor((v(select) + 0.5) / 16))

Xdut vdd 0 inp inn outp outn s0 s1 s2 s3 vga

* ---------------------------------------------------------------- codes 0 and 15

* print gives the supply and Vce figures to ten digits, where echo gives six
.control
set numdgt = 10
foreach code 0 15
  let select = s_c$code
  alterparam sel_c$code = $&select
end
reset
dc vcode 0 15 15

* supply current and collector-emitter voltages
let idd = -1e3 * i(vdd)
let vce = vector(6)
let worst = vector(2)
let point = 0
while point < 2
  let vce[0] = v(xdut.x1)[point] - v(xdut.e1)[point]
  let vce[1] = v(xdut.x2)[point] - v(xdut.e2)[point]
  let vce[2] = v(outn)[point] - v(xdut.x1)[point]
  let vce[3] = v(outp)[point] - v(xdut.x2)[point]
  let vce[4] = v(vdd)[point] - v(xdut.x1)[point]
  let vce[5] = v(vdd)[point] - v(xdut.x2)[point]
  let worst[point] = vecmax(vce)
  let point = point + 1
end
let idd_ma_c0 = idd[0]
let idd_ma_c15 = idd[1]
let vce_max_v_c0 = worst[0]
let vce_max_v_c15 = worst[1]
let idd_ma = vecmax(idd)
let vce_max_v = vecmax(worst)
print idd_ma_c0 idd_ma_c15 vce_max_v_c0 vce_max_v_c15 idd_ma vce_max_v

* base levels of every finger, and how far apart each pair sits
let split_min = 1e3
let point = 0
foreach code 0 15
  foreach finger base f0 f1 f2 f3
    let output = v(xdut.bo_$finger)[point]
    let dump = v(xdut.bd_$finger)[point]
    echo "bo_{$finger}_v_c$code = $&output"
    echo "bd_{$finger}_v_c$code = $&dump"
    let split = abs(output - dump)
    if split < split_min
      let split_min = split
    end
  end
  let point = point + 1
end
echo "base_split_min_v = $&split_min"

* node levels at full gain
foreach node outp outn
  let level = v($node)[1]
  echo "level_$node = $&level"
end
foreach node vbh vbl vcm x1 x2 e1 e2 t base1 base2 ref
  let level = v(xdut.$node)[1]
  echo "level_$node = $&level"
end
.endc

.end
