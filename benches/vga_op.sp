VGA operating point at every gain code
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

* The code is one DC sweep of Vcode, so that the operating point of each
* code starts from that of the code before. Solved from scratch, each
* code's operating point needed gmin stepping, and at some tail currents
* at 85 C gmin and source stepping both failed (the npn13G2 self-heating
* node went to NaN). The control block copies the decoder's truth table
* into sel_c0 to sel_c15 before the sweep.
.param sel_c0  = 0  sel_c1  = 0  sel_c2  = 0  sel_c3  = 0
.param sel_c4  = 0  sel_c5  = 0  sel_c6  = 0  sel_c7  = 0
.param sel_c8  = 0  sel_c9  = 0  sel_c10 = 0  sel_c11 = 0
.param sel_c12 = 0  sel_c13 = 0  sel_c14 = 0  sel_c15 = 0

Vcode   code   0 0
Bselect select 0 V = pwl(v(code), 0, {sel_c0}, 1, {sel_c1}, 2, {sel_c2}, 3, {sel_c3}, 4, {sel_c4}, 5, {sel_c5},
+                        6, {sel_c6}, 7, {sel_c7}, 8, {sel_c8}, 9, {sel_c9}, 10, {sel_c10}, 11, {sel_c11},
+                        12, {sel_c12}, 13, {sel_c13}, 14, {sel_c14}, 15, {sel_c15})
Bs0     s0     0 V = {vdd} * (floor(v(select) + 0.5) - 2 * floor((v(select) + 0.5) / 2))
Bs1     s1     0 V = {vdd} * (floor((v(select) + 0.5) / 2) - 2 * floor((v(select) + 0.5) / 4))
Bs2     s2     0 V = {vdd} * (floor((v(select) + 0.5) / 4) - 2 * floor((v(select) + 0.5) / 8))
Bs3     s3     0 V = {vdd} * (floor((v(select) + 0.5) / 8) - 2 * floor((v(select) + 0.5) / 16))

Xdut vdd 0 inp inn outp outn s0 s1 s2 s3 vga

* ---------------------------------------------------------------- codes

.control
let code = 0
while code < 16
  let select = s_c$&code
  alterparam sel_c$&code = $&select
  let code = code + 1
end
reset
dc vcode 0 15 1

let idd_max = 0
let vce_max = 0
let split_min = 1e3
let code = 0
while code < 16
  * base levels of every finger, and how far apart each pair sits
  foreach finger base f0 f1 f2 f3
    let output = v(xdut.bo_$finger)[code]
    let dump = v(xdut.bd_$finger)[code]
    echo "bo_{$finger}_v_c$&code = $&output"
    echo "bd_{$finger}_v_c$&code = $&dump"
    let split = abs(output - dump)
    if split < split_min
      let split_min = split
    end
  end

  * supply current and collector-emitter voltages at the range ends
  if (code = 0) | (code = 15)
    let idd = -1e3 * i(vdd)[code]
    echo "idd_ma_c$&code = $&idd"
    if idd > idd_max
      let idd_max = idd
    end
    let vce = vector(6)
    let vce[0] = v(xdut.x1)[code] - v(xdut.e1)[code]
    let vce[1] = v(xdut.x2)[code] - v(xdut.e2)[code]
    let vce[2] = v(outn)[code] - v(xdut.x1)[code]
    let vce[3] = v(outp)[code] - v(xdut.x2)[code]
    let vce[4] = v(vdd)[code] - v(xdut.x1)[code]
    let vce[5] = v(vdd)[code] - v(xdut.x2)[code]
    let worst = vecmax(vce)
    echo "vce_max_v_c$&code = $&worst"
    if worst > vce_max
      let vce_max = worst
    end
  end

  * node levels at full gain
  if code = 15
    foreach node outp outn
      let level = v($node)[code]
      echo "level_$node = $&level"
    end
    foreach node vbh vbl vcm x1 x2 e1 e2 t base1 base2 ref
      let level = v(xdut.$node)[code]
      echo "level_$node = $&level"
    end
  end
  let code = code + 1
end
echo "idd_ma = $&idd_max"
echo "vce_max_v = $&vce_max"
echo "base_split_min_v = $&split_min"
.endc

.end
