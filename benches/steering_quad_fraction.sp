steering array output fraction
* ----------------------------------------------------------------------
* steering_quad_fraction.sp  output fraction at the 16 codes
* ----------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.include ../build/spice/steering_quad.spice

.param vdd  = 3.3
.param vbh  = 2.77
.param vbl  = 2.47
.param vout = 3.21
.param iside = 3m

* ---------------------------------------------------------------- supplies

Vdump dump 0 {vdd}
Vo1   out1 0 {vout}
Vo2   out2 0 {vout}
It1   x1   0 {iside}
It2   x2   0 {iside}

* ---------------------------------------------------------------- base lines

Vbob bob 0 {vbh}
Vbdb bdb 0 {vbl}
Vbo0 bo0 0 {vbl}
Vbd0 bd0 0 {vbh}
Vbo1 bo1 0 {vbl}
Vbd1 bd1 0 {vbh}
Vbo2 bo2 0 {vbl}
Vbd2 bd2 0 {vbh}
Vbo3 bo3 0 {vbl}
Vbd3 bd3 0 {vbh}

Xdut x1 x2 out1 out2 dump bob bdb bo0 bd0 bo1 bd1 bo2 bd2 bo3 bd3 0 steering_quad

* ---------------------------------------------------------------- codes

.control
let high = 2.77
let low = 2.47
let worst = 0
let code = 0
while code < 16
  let rest = code
  let bit = 0
  while bit < 4
    let on = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    if on > 0.5
      alter vbo$&bit dc = $&high
      alter vbd$&bit dc = $&low
    else
      alter vbo$&bit dc = $&low
      alter vbd$&bit dc = $&high
    end
    let bit = bit + 1
  end
  op
  let out = i(vo1) + i(vo2)
  let fraction = out / (out + i(vdump))
  let error = 100 * (fraction * 17 / (2 + code) - 1)
  echo "frac_err_pct_c$&code = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
  let code = code + 1
end
echo "frac_err_max_pct = $&worst"
.endc

.end
