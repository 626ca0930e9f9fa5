VGA noise figure at code 15
* ----------------------------------------------------------------------
* vga_noise.sp  output noise and source gain from 1 to 5 GHz
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/spice/vga.spice

.param vdd = 3.3

* ---------------------------------------------------------------- supply, source and load

Vdd  vdd 0 {vdd}

* The source resistors are noiseless here, and benches/noise.py adds their
* noise at 290 K from the gain h, so the figure is referred to 290 K at
* every corner temperature.
Vs   s  0  dc 0 ac 1
Ep   sp 0  s 0  0.5
En   sn 0  s 0 -0.5
Rsp  sp inp 50 noisy=0
Rsn  sn inn 50 noisy=0

Cl   outp outn 200f

* code 15, every finger to the load
Vs0  s0 0 {vdd}
Vs1  s1 0 {vdd}
Vs2  s2 0 {vdd}
Vs3  s3 0 {vdd}

Xdut vdd 0 inp inn outp outn s0 s1 s2 s3 vga

* ---------------------------------------------------------------- measure

.control
set wr_singlescale
set wr_vecnames
ac lin 17 1g 5g
let h = (v(outp) - v(outn)) / v(s)
wrdata gain.data h
noise v(outp, outn) vs lin 17 1g 5g
setplot noise1
wrdata noise.data onoise_spectrum
.endc

.end
