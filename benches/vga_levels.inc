* ----------------------------------------------------------------------
* vga_levels.inc  base levels of the 16 gain codes
* ----------------------------------------------------------------------
* The including deck gives the parameter vdd, vga_truth_table.inc and the
* instance Xdut with its selects on s0 to s3.

* ---------------------------------------------------------------- gain code

* The 16 codes are one DC sweep of Vcode, so that the operating point of
* each code starts from that of the code before. Solved from scratch, each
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

* ---------------------------------------------------------------- codes

* This block runs ahead of the including deck's own, and leaves Vcode at 0
* and the DC sweep as the current plot. Supply current and Vce at codes 0
* and 15 are printed to ten digits for the comparison with vga_op.sp.
.control
set numdgt = 10
let code = 0
while code < 16
  let select = s_c$&code
  alterparam sel_c$&code = $&select
  let code = code + 1
end
reset
dc vcode 0 15 1

* both base levels of every finger, and how far apart each pair sits
let split_min = 1e3
let code = 0
while code < 16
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
  let code = code + 1
end
echo "base_split_min_v = $&split_min"

* supply current and collector-emitter voltages at the range ends
let idd = -1e3 * i(vdd)
let vce = vector(6)
let worst = vector(16)
foreach point 0 15
  let vce[0] = v(xdut.x1)[$point] - v(xdut.e1)[$point]
  let vce[1] = v(xdut.x2)[$point] - v(xdut.e2)[$point]
  let vce[2] = v(outn)[$point] - v(xdut.x1)[$point]
  let vce[3] = v(outp)[$point] - v(xdut.x2)[$point]
  let vce[4] = v(vdd)[$point] - v(xdut.x1)[$point]
  let vce[5] = v(vdd)[$point] - v(xdut.x2)[$point]
  let worst[$point] = vecmax(vce)
end
let idd_ma_c0 = idd[0]
let idd_ma_c15 = idd[15]
let vce_max_v_c0 = worst[0]
let vce_max_v_c15 = worst[15]
print idd_ma_c0 idd_ma_c15 vce_max_v_c0 vce_max_v_c15
.endc
