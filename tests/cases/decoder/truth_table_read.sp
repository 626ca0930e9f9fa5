decoder truth table read-back
* ----------------------------------------------------------------------
* truth_table_read.sp  select pins read back from the truth table
* ----------------------------------------------------------------------

.include ../../../benches/vga_truth_table.inc

* ngspice -b exits with 1 when nothing is simulated, so this circuit
* gets an op.
Vone one 0 1
Rone one 0 1k

* ---------------------------------------------------------------- codes

* A name that is not in the include file leaves s at its last value, so
* s is cleared before each read and a missing code ends the run with exit 3.
.control
op
let code = 0
while code < 16
  let s = -1
  let s = s_c$&code
  if s < 0
    echo "s_c$&code is missing"
    quit 3
  end
  echo "s_c$&code = $&s"
  let bit = 0
  while bit < 4
    let pin = floor(s / 2^bit) % 2
    echo "select c$&code s$&bit = $&pin"
    let bit = bit + 1
  end
  let code = code + 1
end
.endc

.end
