VGA base levels at every gain code
* ----------------------------------------------------------------------
* vga_levels.sp  base levels, supply current and Vce of the 16 codes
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

Xdut vdd 0 inp inn outp outn s0 s1 s2 s3 vga

* ---------------------------------------------------------------- codes

.include vga_levels.inc

.end
