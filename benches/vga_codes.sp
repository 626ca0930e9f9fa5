VGA gain, phase and bandwidth at every gain code
* ----------------------------------------------------------------------
* vga_codes.sp  small-signal response of the 16 codes
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/spice/vga.spice
.include vga_truth_table.inc

.param vdd = 3.3
.csparam supply = {vdd}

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

* Each code writes the gain from the pins to the output, h, into codeN.data
* for benches/codes.py. 40 points a decade put 1 GHz on the grid.
.control
set wr_singlescale
set wr_vecnames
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
  ac dec 40 100meg 40g
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata code{$&code}.data h
  let code = code + 1
end
.endc

.end
