steering switch base-line levels
* ----------------------------------------------------------------------
* steering_switch_levels.sp  base-line levels at every gain code
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include ../build/spice/steering_switch.spice

* vdd is set by signoff at each corner
.param vbh   = 2.77
.param vbl   = 2.47
.param vout  = 3.21
.param iunit = {3m / 17}

* ---------------------------------------------------------------- supply and levels

Vdd  vdd 0 {vdd}
Vbh  vbh 0 {vbh}
Vbl  vbl 0 {vbl}

Vs0  s0  0 0
Vs1  s1  0 0
Vs2  s2  0 0
Vs3  s3  0 0

Xdut s0 s1 s2 s3 vbh vbl bo_base bd_base bo_f0 bd_f0 bo_f1 bd_f1 bo_f2 bd_f2 bo_f3 bd_f3 vdd 0
+    steering_switch

* ---------------------------------------------------------------- base-line loads

* Every line drives weight x 2 npn13G2 unit devices of the corner's model,
* each with its own emitter current of 3 mA / 17, so the lines at VBL are
* loaded as fully as those at VBH. Each collector sits VOUT - VBH above its
* base line, which gives every device the Vce of an on device of the
* steering array (1.2 to 1.3 V). A collector fixed at VOUT would put the
* devices on VBL lines at 1.5 to 1.6 V, where at fast_cold the model's weak
* avalanche turns their base current negative.

Xo_base  co_base  sense_base  eo_base  0  npn13G2 Nx=1 m={2 * 2}
Xd_base  cd_base  bd_base     ed_base  0  npn13G2 Nx=1 m={2 * 2}
Xo_f0    co_f0    bo_f0       eo_f0    0  npn13G2 Nx=1 m={1 * 2}
Xd_f0    cd_f0    bd_f0       ed_f0    0  npn13G2 Nx=1 m={1 * 2}
Xo_f1    co_f1    bo_f1       eo_f1    0  npn13G2 Nx=1 m={2 * 2}
Xd_f1    cd_f1    bd_f1       ed_f1    0  npn13G2 Nx=1 m={2 * 2}
Xo_f2    co_f2    bo_f2       eo_f2    0  npn13G2 Nx=1 m={4 * 2}
Xd_f2    cd_f2    bd_f2       ed_f2    0  npn13G2 Nx=1 m={4 * 2}
Xo_f3    co_f3    bo_f3       eo_f3    0  npn13G2 Nx=1 m={8 * 2}
Xd_f3    cd_f3    bd_f3       ed_f3    0  npn13G2 Nx=1 m={8 * 2}

Bo_base  so_base  0  V = v(bo_base) + {vout - vbh}
Bd_base  cd_base  0  V = v(bd_base) + {vout - vbh}
Bo_f0    co_f0    0  V = v(bo_f0) + {vout - vbh}
Bd_f0    cd_f0    0  V = v(bd_f0) + {vout - vbh}
Bo_f1    co_f1    0  V = v(bo_f1) + {vout - vbh}
Bd_f1    cd_f1    0  V = v(bd_f1) + {vout - vbh}
Bo_f2    co_f2    0  V = v(bo_f2) + {vout - vbh}
Bd_f2    cd_f2    0  V = v(bd_f2) + {vout - vbh}
Bo_f3    co_f3    0  V = v(bo_f3) + {vout - vbh}
Bd_f3    cd_f3    0  V = v(bd_f3) + {vout - vbh}

Io_base  eo_base  0  {2 * 2 * iunit}
Id_base  ed_base  0  {2 * 2 * iunit}
Io_f0    eo_f0    0  {1 * 2 * iunit}
Id_f0    ed_f0    0  {1 * 2 * iunit}
Io_f1    eo_f1    0  {2 * 2 * iunit}
Id_f1    ed_f1    0  {2 * 2 * iunit}
Io_f2    eo_f2    0  {4 * 2 * iunit}
Id_f2    ed_f2    0  {4 * 2 * iunit}
Io_f3    eo_f3    0  {8 * 2 * iunit}
Id_f3    ed_f3    0  {8 * 2 * iunit}

* base and collector current of the base finger's output load, for the beta
Vsense_base       bo_base  sense_base  0
Vsense_collector  so_base  co_base     0

* ---------------------------------------------------------------- codes

.control
set num_threads = 1

* Each op makes a plot of its own, so the running figures are kept in the
* const plot, which every plot can read.
op
set run = $curplot
setplot const
let high = {$run}.v(vdd)

* beta and base current of one unit device of the loads
let unit_beta = {$run}.i(vsense_collector) / {$run}.i(vsense_base)
let unit_base_na = 1e9 * {$run}.i(vsense_base) / (2 * 2)

let err = 0
let complement = 1
let spread = 0

let code = 0
while code < 16
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  let s0 = high * b0
  let s1 = high * b1
  let s2 = high * b2
  let s3 = high * b3
  alter vs0 dc = $&s0
  alter vs1 dc = $&s1
  alter vs2 dc = $&s2
  alter vs3 dc = $&s3
  op

  * deviation of every line from its intended level
  let vh = v(vbh)
  let vl = v(vbl)
  let deviations = vector(10)
  let deviations[0] = abs(v(bo_base) - vh)
  let deviations[1] = abs(v(bd_base) - vl)
  let deviations[2] = abs(v(bo_f0) - (vl + b0 * (vh - vl)))
  let deviations[3] = abs(v(bd_f0) - (vh - b0 * (vh - vl)))
  let deviations[4] = abs(v(bo_f1) - (vl + b1 * (vh - vl)))
  let deviations[5] = abs(v(bd_f1) - (vh - b1 * (vh - vl)))
  let deviations[6] = abs(v(bo_f2) - (vl + b2 * (vh - vl)))
  let deviations[7] = abs(v(bd_f2) - (vh - b2 * (vh - vl)))
  let deviations[8] = abs(v(bo_f3) - (vl + b3 * (vh - vl)))
  let deviations[9] = abs(v(bd_f3) - (vh - b3 * (vh - vl)))

  * V(BO) - V(BD), positive when the sense is right
  let senses = vector(4)
  let senses[0] = (2 * b0 - 1) * (v(bo_f0) - v(bd_f0))
  let senses[1] = (2 * b1 - 1) * (v(bo_f1) - v(bd_f1))
  let senses[2] = (2 * b2 - 1) * (v(bo_f2) - v(bd_f2))
  let senses[3] = (2 * b3 - 1) * (v(bo_f3) - v(bd_f3))

  * lines meant to sit at VBH
  let highs = vector(5)
  let highs[0] = v(bo_base)
  let highs[1] = b0 * v(bo_f0) + (1 - b0) * v(bd_f0)
  let highs[2] = b1 * v(bo_f1) + (1 - b1) * v(bd_f1)
  let highs[3] = b2 * v(bo_f2) + (1 - b2) * v(bd_f2)
  let highs[4] = b3 * v(bo_f3) + (1 - b3) * v(bd_f3)

  echo code $&code BO BD base $&v(bo_base) $&v(bd_base) f0 $&v(bo_f0) $&v(bd_f0) f1 $&v(bo_f1) $&v(bd_f1) f2 $&v(bo_f2) $&v(bd_f2) f3 $&v(bo_f3) $&v(bd_f3)

  let code_deviation = vecmax(deviations)
  let code_sense = vecmin(senses)
  let code_spread = vecmax(highs) - vecmin(highs)
  set run = $curplot
  setplot const
  let last_deviation = {$run}.code_deviation
  let last_sense = {$run}.code_sense
  let last_spread = {$run}.code_spread
  if last_deviation > err
    let err = last_deviation
  end
  if last_sense < complement
    let complement = last_sense
  end
  if last_spread > spread
    let spread = last_spread
  end
  let code = code + 1
end

let level_err_max_mv        = 1000 * err
let level_complement_min_mv = 1000 * complement
let level_spread_mv         = 1000 * spread
print level_err_max_mv level_complement_min_mv level_spread_mv unit_beta unit_base_na
.endc

.end
