VGA input compression at code 15 and 1 GHz, powers near the 1 dB point
* ----------------------------------------------------------------------
* vga_compression.sp  fundamental at 8 input powers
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
Vs   s  0  dc 0 sin(0 10m 1g) ac 1
Ep   sp 0  s 0  0.5
En   sn 0  s 0 -0.5
Rsp  sp inp 50
Rsn  sn inn 50

Cl   outp outn 200f

Xdut vdd 0 inp inn outp outn s0 s1 s2 s3 vga

* ---------------------------------------------------------------- base levels

* The base levels of all 16 codes are checked here by benches/levels.py,
* because this bench runs once a corner and vga_op.sp runs only codes 0
* and 15. A refused level voids the compression figures.
.include vga_levels.inc

* ---------------------------------------------------------------- sweep

* available power of the 100 ohm source in dBm, the first run small-signal
* Each run settles for 2 ns, and benches/fft.py reads the last 4 periods on
* a fixed 20 ps grid. At tt, reading 4 periods that end at 14 ns on a 10 ps
* grid moved ip1db_dbm by 0.013 dB. The DC sweep of vga_levels.inc has
* already made a plot, so the loop vectors are made in the constants plot,
* which every later plot sees.
*
* After the small-signal run the powers are those of vga_compression_full.sp
* from -19 to -13 dBm, so a 1 dB point in that span gives the same figure
* in both decks. A point under -19 dBm is read between -40 and -19 dBm,
* where the gain falls ever faster with power, so it comes out low and the
* row still fails. A point over -13 dBm gives no figure, and the full deck
* must be run for it.
.control
set wr_singlescale
set wr_vecnames
setplot const
let powers = vector(8)
let powers[0] = -40
let powers[1] = -19
let powers[2] = -18
let powers[3] = -17
let powers[4] = -16
let powers[5] = -15
let powers[6] = -14
let powers[7] = -13

let point = 0

* code 15, every finger to the load
alter vcode dc = 15
ac lin 1 1g 1g
let hpin = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hsrc = (v(inp) - v(inn)) / v(s)
let hbase = (v(xdut.base1) - v(xdut.base2)) / (v(inp) - v(inn))
wrdata ac.data hpin hsrc hbase

while point < length(powers)
  let amplitude = sqrt(8 * 100 * 1e-3 * 10 ^ (powers[point] / 10))
  alter @vs[sin] = [ 0 $&amplitude 1g ]
  tran 20p 6n 0 20p
  linearize v(s) v(inp) v(inn) v(outp) v(outn) v(xdut.base1) v(xdut.base2)
  let vs = v(s)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let vbase = v(xdut.base1) - v(xdut.base2)
  wrdata tran{$&point}.data vs vin vout vbase
  let point = point + 1
end

setplot new
let index = vector(length(powers))
let power_dbm = powers
setscale index
wrdata powers.data power_dbm
.endc

.end
