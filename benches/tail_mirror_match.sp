tail mirror ratio under mismatch
* ----------------------------------------------------------------------
* tail_mirror_match.sp  output-to-reference ratio error, one sample
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt_mismatch
.include ../build/spice/tail_mirror.spice

.param iref  = 0.2m
.param ratio = 30

* ---------------------------------------------------------------- reference and output

Iref   0   ref {iref}
Vout   out 0 0.6
Vratio gain 0 {ratio}

Xdut ref out 0 tail_mirror

* ---------------------------------------------------------------- measure

* The output is held at the gate voltage, so the systematic error of the
* output conductance drops out and only the random part is left.
.control
set num_threads = 1
op
let equal = v(ref)
alter vout dc = $&equal
op
let ratio_err_pct = 100 * (-i(vout) / (v(gain) * @iref[dc]) - 1)
print ratio_err_pct
.endc

.end
