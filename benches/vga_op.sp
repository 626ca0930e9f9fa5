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
.csparam supply = {vdd}

* Every node is tied to ground through 1e12 ohm, the size of the default
* gmin, because without it the operating point at a 4 mA tail fails to
* converge at tt and 85 C (gmin and source stepping both fail).
.option rshunt=1e12

* ---------------------------------------------------------------- supply, source and load

Vdd  vdd 0 {vdd}

* one ideal source, split evenly about ground, behind two 50 ohm resistors
Vs   s  0  dc 0 ac 1
Ep   sp 0  s 0  0.5
En   sn 0  s 0 -0.5
Rsp  sp inp 50
Rsn  sn inn 50

Cl   outp outn 200f

* gain code, set by the control loop
Vs0  s0 0 0
Vs1  s1 0 0
Vs2  s2 0 0
Vs3  s3 0 0

Xdut vdd 0 inp inn outp outn s0 s1 s2 s3 vga

* ---------------------------------------------------------------- codes

.control
let idd_max = 0
let vce_max = 0
let split_min = 1e3
let code = 0
while code < 16
  let select = s_c$&code
  let bit = 0
  while bit < 4
    let high = select - 2 * floor(select / 2)
    let select = floor(select / 2)
    let level = high * supply
    alter vs$&bit dc = $&level
    let bit = bit + 1
  end
  op

  * base levels of every finger, and how far apart each pair sits
  foreach finger base f0 f1 f2 f3
    let output = v(xdut.bo_$finger)
    let dump = v(xdut.bd_$finger)
    echo "bo_{$finger}_v_c$&code = $&output"
    echo "bd_{$finger}_v_c$&code = $&dump"
    let split = abs(output - dump)
    if split < split_min
      let split_min = split
    end
  end

  * supply current and collector-emitter voltages at the range ends
  if (code = 0) | (code = 15)
    let idd = -1e3 * i(vdd)
    echo "idd_ma_c$&code = $&idd"
    if idd > idd_max
      let idd_max = idd
    end
    let vce = vector(6)
    let vce[0] = v(xdut.x1) - v(xdut.e1)
    let vce[1] = v(xdut.x2) - v(xdut.e2)
    let vce[2] = v(outn) - v(xdut.x1)
    let vce[3] = v(outp) - v(xdut.x2)
    let vce[4] = v(vdd) - v(xdut.x1)
    let vce[5] = v(vdd) - v(xdut.x2)
    let worst = vecmax(vce)
    echo "vce_max_v_c$&code = $&worst"
    if worst > vce_max
      let vce_max = worst
    end
  end

  * node levels at full gain
  if code = 15
    foreach node outp outn
      let level = v($node)
      echo "level_$node = $&level"
    end
    foreach node vbh vbl vcm x1 x2 e1 e2 t base1 base2 ref
      let level = v(xdut.$node)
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
