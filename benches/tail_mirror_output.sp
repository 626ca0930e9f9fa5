tail mirror output current against output voltage
* ----------------------------------------------------------------------
* tail_mirror_output.sp  output current error and reference gate voltage
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.include ../build/spice/tail_mirror.spice

.param iref  = 0.2m
.param ratio = 30

* ---------------------------------------------------------------- reference and output

Iref  0   ref {iref}
Vout  out 0 0.6

* ratio as a node voltage, so the control section reads the one value above
Vratio gain 0 {ratio}

Xdut ref out 0 tail_mirror

* ---------------------------------------------------------------- measure

.control
set num_threads = 1

* gate voltage, then the output held at the same voltage
op
let vgate_v = v(ref)
print vgate_v
let equal = v(ref)
alter vout dc = $&equal
op
let ratio_equal_vds = -i(vout) / @iref[dc]
print ratio_equal_vds

* output error in percent over a 71-point sweep
dc vout 0.3 1.0 0.01
let err = 100 * (-i(vout) / (v(gain) * @iref[dc]) - 1)
meas dc err_050_pct find err at=0.5
meas dc err_060_pct find err at=0.6
meas dc err_080_pct find err at=0.8
let errors = vector(3)
let errors[0] = abs(err_050_pct)
let errors[1] = abs(err_060_pct)
let errors[2] = abs(err_080_pct)
let err_max_abs_pct = vecmax(errors)
print err_max_abs_pct
.endc

.end
