.. ----------------------------------------------------------------------
.. vga.rst  current-steering VGA datasheet
.. ----------------------------------------------------------------------

Current-Steering VGA
====================

1 Design
--------

The VGA is a degenerated npn13G2 pair whose collector currents are steered
by a cascode array between the rppd loads and VDD. A side carries the same
current at every code, and the share that reaches the load is (2 + code) /
17, so the gain spans 20log10(17/2) = 18.59 dB in steps of at least
20log10(17/16) = 0.53 dB. The block is written by sg13rf/blocks/vga.py from
designs/vga.toml, and every instance is a primitive whose own netlist
writer makes its subcircuit. ``make blocks`` writes the netlist
build/spice/vga.spice and the layout build/gds/vga.gds, which is drawn from
the same file (section 8). The signed-off figures are those of the block's
own extraction (section 9). Sections 5 to 7 hold the figures of the
schematic, run before the layout with the load at 1.9 um segments.

The ports are listed in the following table.

==========  =========  ==============================================================================
port        direction  description
==========  =========  ==============================================================================
VDD         supply     3.3 V
VSS         supply     ground, substrate and every guard ring
INP, INN    input      RF input, AC-coupled inside the block, driven from a low impedance (section 4)
OUTP, OUTN  output     RF output, DC level about 3.21 V
S0 to S3    input      finger selects, 3.3 V logic, S3 the heaviest
==========  =========  ==============================================================================

The instances are listed in the following table with the nets that they
join and their values at tt and 27 C. The resistor values are from an
operating point of each subcircuit with 0.1 V across each resistor, run
on 2026-12-20.

=============  ===============  ====================================  ==========================
instance       primitive        nets                                  value
=============  ===============  ====================================  ==========================
pair           diffpair         BASE1, BASE2 to X1, X2; E1, E2        8 npn13G2 Nx = 2 a side
degeneration   resistor_pair    E1 to T, E2 to T                      11.80 ohm a side
coupling       cap_array        INP to BASE1, INN to BASE2            8 units of 13 x 13 um a side
bias           resistor_pair    VCM to BASE1, VCM to BASE2            5.155 kohm a side
steering       steering_quad    X1 to OUTN or VDD, X2 to OUTP or VDD  17 units a side and role
switch         steering_switch  VBH, VBL to the 10 base lines         4 um a unit, S inverters
load           resistor_pair    VDD to OUTN, VDD to OUTP              28.35 ohm a side
tail           tail_mirror      REF to T                              ratio 30
ladder_top     resistor_pair    VDD to VBH, VBH to VBL                2.468 and 1.410 kohm
ladder_bottom  resistor_pair    VBL to VCM, VCM to REF                4.584 and 2.116 kohm
decoupling     cap_array        VBH, VBL and VCM to VSS               4 units each
=============  ===============  ====================================  ==========================

Side 1 (INP) steers into OUTN, so the block does not invert. The bottom
plates of the coupling capacitors are on the pins, which the source
drives, and the top plates on the bases.

1.1 Bias
~~~~~~~~

One resistor chain from VDD sets VBH, VBL and VCM and ends in the diode
of the tail mirror, so the ladder current is also the mirror reference
(0.219 mA at the top of the chain at tt, and at most 0.241 mA at
fast_cold and 85 C from the VBH level of the op bench and the chain's
bcs resistance). Every level is a ratio of rppd
values below VDD, less the part that the mirror's gate voltage takes, so
the rppd corners move the currents and hardly the levels. The base
currents of the cascodes and the pair are drawn from the chain, which
lowers the reference most at slow_hot, where beta is lowest. The
tail and the chain together draw 6.24 mA at tt (plan: 6.25 mA).

The levels at code 15 are listed in the following table, from the op
bench in ``signoff run signoff/vga.toml`` of 2026-12-20 (schematic, on two
cores). The plan's table is in the architecture, section 1.2.

========  ===========  ============  ============  =================
node      tt, 27 C     tt, -40 C     tt, 85 C      fast_cold, -40 C
========  ===========  ============  ============  =================
OUTP      3.206 V      3.205 V       3.207 V       3.204 V
VBH       2.759 V      2.769 V       2.751 V       2.765 V
VBL       2.460 V      2.471 V       2.451 V       2.462 V
X1, X2    1.952 V      1.902 V       1.998 V       1.902 V
VCM       1.489 V      1.503 V       1.479 V       1.478 V
BASE1     1.471 V      1.493 V       1.452 V       1.473 V
E1, E2    0.662 V      0.625 V       0.700 V       0.609 V
T         0.626 V      0.589 V       0.665 V       0.571 V
REF       1.057 V      1.065 V       1.051 V       1.028 V
========  ===========  ============  ============  =================

1.2 Degeneration
~~~~~~~~~~~~~~~~

The degeneration was trimmed with the pair's own extraction in place of
its schematic, because the emitter wiring adds to Re. For that study the
subcircuit vga_pair of the block netlist was replaced by
build/pex/diffpair.spice (0.371 ohm of wiring a side at tt), and the
compression bench was run by ngspice at the three corners outside
signoff on 2026-12-20. The results are listed in the following table.

==================  =============  =================  ==================  =================
segment length      Re a side      tt                 slow_hot            fast_cold
==================  =============  =================  ==================  =================
0.68 um             13.7 ohm       -14.66 dBm         -14.53 dBm          -14.88 dBm
0.55 um (shipped)   11.80 ohm      -15.49 dBm         -15.29 dBm          -15.75 dBm
==================  =============  =================  ==================  =================

With 0.55 um segments the margin to the -18 dBm limit is 2.2 dB or more
at every corner, the margin that the plan asks for, and the code-15 gain
is 0.8 dB higher than with 0.68 um.

2 Parameter file
----------------

designs/vga.toml holds the block's keys and one table for each instance.
The table holds that primitive's own keys, and the keys listed in the
following table are set by the block. A table that sets one of them, an
unknown key, a missing table, or a value that the primitive refuses fails
the build, and the error names the table and the key.

==================  ==================================  ====================================
key                 meaning                             sets
==================  ==================================  ====================================
tail_ma             tail current                        pair tail_ma, steering side_ma
                                                        (half), degeneration and load
                                                        current_ma (half), bias current_ma
                                                        (a base current), switch
                                                        unit_base_current_ua, tail ratio
reference_ma        chain current into the mirror       tail reference_current_ma and
                                                        ratio (tail_ma / reference_ma),
                                                        ladder current_ma
fingers             base, then f0 to f3, with weights   steering and switch fingers, switch
                                                        unit_base_current_ua
==================  ==================================  ====================================

The currents that the block sets size the wires, cut arrays and switch
loads of each instance. They change no resistor or device value.

Further rules:

1. fingers must hold exactly the four steered fingers f0 to f3 that
   S0 to S3 select, and at least one unit in all.
2. tail_ma / reference_ma must be a sum of the mirror's legs over its
   ref_units, else the build names tail_ma and reference_ma.
3. coupling must have 2 groups and decoupling 3 (VBH, VBL, VCM).
4. A failed build leaves no netlist behind.

2.1 Another tail current
~~~~~~~~~~~~~~~~~~~~~~~~

tail_ma moves the side current and nothing else of the signal path. The
degeneration Re, the load RL, the input network and the device counts
keep their values, so the rows that depend on them move as follows.

1. The input 1 dB compression point follows the product of the side
   current and the emitter resistance. Re must therefore scale as
   1 / tail_ma, which for the shipped parallel degeneration means
   segments_per_unit in proportion to tail_ma (6 at 6 mA, 4 at 4 mA).
2. The bandwidth is set by RL and the 200 fF load, so RL stays.
3. The gain at code 15 follows RL / (Re + RE + VT / I_side), with RE
   the model's emitter resistance of the pair (1.78 ohm), and falls when
   Re and VT / I_side both rise. Raising RL to win it back lowers the
   bandwidth in proportion.
4. The supply current falls with the tail, and the device voltages
   hardly move, because VBH, VBL and VCM are ratios of the chain.

The worked example is the shipped file at 4 mA, first with tail_ma alone
changed (tests/cases/sizes/vga_tail_4ma.toml) and then with the
degeneration at 4 segments as item 1 asks (tests/cases/sizes/
vga_tail_4ma_re.toml). Each was run with ``make vga`` on 2026-12-20
(schematic, four corners), and the shipped file with the same command on
the same day. The figures are listed in the following table.

=============================  ===========  ===========  ===========
figure                         6 mA         4 mA         4 mA, Re
                               (shipped)    tail only    raised
=============================  ===========  ===========  ===========
Re a side                      11.80 ohm    11.80 ohm    17.70 ohm
p1db, tt                       -15.86 dBm   -18.35 dBm   -16.20 dBm
p1db, slow_hot                 -15.80 dBm   -17.96 dBm   -16.06 dBm
p1db, fast_cold                -16.06 dBm   -18.86 dBm   -16.46 dBm
p1db, cold_mixed               -16.73 dBm   -19.45 dBm   -17.01 dBm
gain at code 15, tt            2.27 dB      0.79 dB      -0.88 dB
lowest bandwidth (slow_hot)    10.16 GHz    9.99 GHz     10.02 GHz
largest supply current         7.01 mA      4.79 mA      4.79 mA
largest Vce                    1.402 V      1.387 V      1.387 V
noise figure, slow_hot         4.04 dB      4.64 dB      5.37 dB
=============================  ===========  ===========  ===========

Re at 4 segments is 6/4 of the 11.80 ohm of section 1. With tail_ma
alone changed the p1db row fails at tt, fast_cold and
cold_mixed. With Re raised every row holds, and the compression margin at
cold_mixed is 0.99 dB, against 1.27 dB at the shipped size. The gain at
code 15 falls by 3.15 dB from the shipped size at tt, where the gain
expression above gives 3.29 dB. The other rows (range, step, phase
spread, mismatch) hardly move.

The fault patches of section 7 edit the text of the shipped
designs/vga.toml. halved_degeneration changes the degeneration's
segments_per_unit from 6 and applies to no file whose value differs,
so the faults check of signoff fails on the file with Re raised for that
reason. An older form of the patch, whose context had gone stale, landed
on the load table of that file instead, and tests/test_vga.py now holds
it to the degeneration table. With the patch's edit written into that file
(8 segments) the compression bench gives -19.61, -19.06, -20.38 and
-21.00 dBm at tt, slow_hot,
fast_cold and cold_mixed (``signoff sim signoff/vga.toml compression``,
2026-12-20), so the fault is still caught at that size.

3 Decoder
---------

rtl/vga_decoder.v maps the 4-bit gain code to S3 to S0. The finger weights
are binary, so code bit N drives SN. rtl/vga_decoder_tb.v checks all 16
codes against the weights of designs/vga.toml, and rtl/truth_table.py runs
it with Icarus Verilog and writes benches/vga_truth_table.inc, which the
benches read. tests/test_decoder.py runs the testbench, checks
that the committed table is current and plants a decoder with two bits
swapped, which must fail.

4 Benches
---------

Every bench drives the block from one ideal source split evenly about
ground by two controlled sources, behind two 50 ohm resistors, and loads
the output with 200 fF between OUTP and OUTN. Gain, insertion phase and
bandwidth are taken from the input pins, V(OUTP, OUTN) / V(INP, INN).
From the 100 ohm differential source itself, the source resistance and
the input capacitance of the block add a pole, and the bandwidth falls
under 8 GHz at slow_hot, so the bandwidth row holds only for a
low-impedance driver. The compression point and the noise figure are
referred to the source. The benches are listed in the following table.

===============================  ==================  ============================================
deck                             post script         figures
===============================  ==================  ============================================
benches/vga_op.sp                benches/levels.py   idd_ma, vce_max_v, node levels at code 15,
                                                     both base levels of every finger at codes 0
                                                     and 15, base_split_min_v
benches/vga_codes.sp             benches/codes.py    range_db, step_min_db, phase_spread_deg
                                                     (5 GHz), bw_min_ghz, gain_max_db, gain at
                                                     every code
benches/vga_compression.sp       benches/fft.py,     ip1db_dbm from 8 powers, gain_tran_db,
                                 benches/levels.py   gain_ac_db, their difference,
                                                     loss_source_pin_db, loss_pin_base_db, both
                                                     base levels of every finger at every code
benches/vga_compression_full.sp  benches/fft.py,     as vga_compression.sp, from 13 powers
                                 benches/levels.py
benches/vga_levels.sp            benches/levels.py   both base levels of every finger at every
                                                     code, idd and Vce at codes 0 and 15
benches/vga_pair.sp              none                gain_delta_db of two instances, code 15,
                                                     1 GHz
benches/vga_noise.sp             benches/noise.py    nf_db from 1 to 5 GHz at code 15
===============================  ==================  ============================================

The base levels of the 16 codes come from one DC sweep of a source whose
value is the code (benches/vga_levels.inc), with the selects taken from
the decoder's truth table, so each code's operating point starts from
that of the code before. Solved from scratch, every code needed gmin
stepping, and with a 4 mA tail at tt and 85 C gmin stepping, source
stepping and the transient operating point all failed at code 2 (the
npn13G2 self-heating node went to NaN). With the sweep, which was then
the op bench, ``signoff sim signoff/vga.toml op`` gave every figure for
each tail_ma from 0.6 to 6.2 mA in steps of 0.2 mA (reference_ma 0.2, the
rest as shipped) at every corner and temperature, 348 runs on
2026-12-20. In 4 of them the first point's dynamic gmin stepping failed
and the next method found it.

The supply_current and hbt_soa rows are run at every corner and at -40,
27 and 85 C, so the op bench runs 12 times, and it solves only codes 0
and 15, as the two points of one DC sweep. Its post checks the base levels
of those two codes (levels.py --codes 0,15), so a refused level voids the
supply and Vce figures of that run, as it did when the op bench swept all
16 codes. The 16-code sweep is checked once a corner, at the corner's
temperature, by the compression bench, which includes vga_levels.inc
ahead of its transients and runs levels.py after fft.py. signoff run
leaves out every bench that no row reads, so the check has to ride on a
bench that a row reads once a corner. The codes bench cannot carry it,
because a refusal there voids gain_range, which the faults dropped_finger
and tied_complement must fail by its figure (section 7). vga_levels.sp
runs the sweep alone (``signoff sim signoff/vga.toml levels``). On the
schematic at tt, vga_op.sp and vga_levels.sp give the same supply current
and largest Vce at codes 0 and 15 within 2e-9 of the value (ngspice
through tests/benchrun.py, 2026-12-20), and tests/test_vga.py holds them
to 1e-6.

The compression bench runs 8 transients at 1 GHz: -40 dBm, where the
transient gain is compared with the .ac gain, and -19 to -13 dBm in 1 dB
steps. vga_compression_full.sp runs the 13 of the datasheet (-40 dBm,
then -24 to -10 dBm) through ``make compression-full``, and no row reads
it. The two decks differ only in their power lists. The short sweep holds
the full sweep's powers from -19 to -13 dBm, so a 1 dB point in that span
gives the same figure from both. A point under -19 dBm is read between
-40 and -19 dBm and comes out low, so the row still fails, and a point
over -13 dBm gives no figure. On y = a1 x + a3 x^3 with the 1 dB point
placed at -18.9, -16.73, -15.86 and -13.1 dBm the two sweeps agree within
0.05 dB (tests/test_measure.py). The figures of both forms on the
schematic are listed in the following table, from ``signoff sim
signoff/vga.toml compression`` and ``compression_full`` with ``--corner
tt`` and ``--corner cold_mixed`` on 2026-12-20. The times are the wall
time of each run on one core, the 16-code level sweep included.

==========  ============  ============  ==========  ===========
corner      ip1db_dbm,    ip1db_dbm,    time,       time,
            8 powers      13 powers     8 powers    13 powers
==========  ============  ============  ==========  ===========
tt          -15.8551 dBm  -15.8551 dBm  28 s        39 s
cold_mixed  -16.7256 dBm  -16.7256 dBm  19 s        27 s
==========  ============  ============  ==========  ===========

Each transient runs for 6 ns on a fixed 20 ps step, and fft.py takes the
fundamental of the last 4 periods with numpy's FFT. fft.py refuses to
give figures when the small-signal transient gain and the .ac gain
differ by more than 0.2 dB. levels.py refuses a run unless, at every code
that it checks, the selected line of every finger sits at least 0.2 V
above the other (finding R4). A refused run voids its figures, so the
rows of that bench fail with the reason. The noise bench runs the source
resistors noiseless, and noise.py adds their noise at 290 K from the
source-to-output gain, so nf_db is referred to 290 K at every corner
temperature.

The post scripts share benches/measure.py, and tests/test_measure.py and
tests/test_levels.py check them on a pure sine, on y = a1 x + a3 x^3, on a single RC pole, on
a matched attenuator simulated in ngspice and on missing, truncated and
garbled files.

5 Results on the schematic
--------------------------

The figures of ``make vga`` (``signoff run signoff/vga.toml``) of
2026-12-20 at the shipped size, on eight cores in 3 min 9 s, are listed in
the following table. They are from the schematic, so the rows stay open
until the layout is extracted. The gain_mismatch figure is 3 sigma of 30
samples, which signoff draws at tt only. With the benches of section 4,
``signoff run signoff/vga.toml --only spec`` of 2026-12-20 gave every
figure of the three tables below within the digits shown, in 2 min 12 s on
two cores, where the earlier benches took 2 min 40 s on the same cores.
The least distance of the base lines is from that run. It covers the 16
codes at the corner's temperature, where the earlier figure was the op
bench's at 27 C.

========================  =========  ==========  ==========  ==========  ==========  ===========
row                       limit      tt          slow_hot    fast_cold   cold_mixed  status
========================  =========  ==========  ==========  ==========  ==========  ===========
gain_range                >= 15 dB   18.590 dB   18.581 dB   18.593 dB   18.593 dB   met
gain_monotonic            >= 0.1 dB  0.529 dB    0.528 dB    0.530 dB    0.530 dB    met
phase_spread              <= 6 deg   0.053 deg   0.064 deg   0.043 deg   0.044 deg   met
bandwidth, from the pins  >= 8 GHz   11.31 GHz   10.16 GHz   12.59 GHz   10.60 GHz   met
p1db                      >= -18     -15.86 dBm  -15.80 dBm  -16.06 dBm  -16.73 dBm  met
gain_mismatch             <= 0.5 dB  0.105 dB    not run     not run     not run     met
noise_figure              <= 12 dB   3.09 dB     4.04 dB     2.19 dB     2.29 dB     met (stretch)
========================  =========  ==========  ==========  ==========  ==========  ===========

The supply current and the largest Vce are also run at -40, 27 and 85 C
at every corner. They are listed in the following table.

===================  ==========  ==========  ==========  ==========  ==========  ==========
corner               idd -40 C   idd 27 C    idd 85 C    Vce -40 C   Vce 27 C    Vce 85 C
===================  ==========  ==========  ==========  ==========  ==========  ==========
tt                   6.283 mA    6.246 mA    6.195 mA    1.398 V     1.348 V     1.302 V
slow_hot             5.643 mA    5.542 mA    5.442 mA    1.402 V     1.360 V     1.320 V
fast_cold            7.002 mA    7.013 mA    7.001 mA    1.398 V     1.344 V     1.304 V
cold_mixed           5.783 mA    5.792 mA    5.782 mA    1.376 V     1.321 V     1.270 V
===================  ==========  ==========  ==========  ==========  ==========  ==========

The limits are 8 mA and 1.6 V. Further figures of the same run are listed
in the following table.

==================================  ==========  ==========  ==========  ==========
figure                              tt          slow_hot    fast_cold   cold_mixed
==================================  ==========  ==========  ==========  ==========
gain at code 15, 1 GHz              2.27 dB     1.42 dB     3.12 dB     3.48 dB
gain at code 0, 1 GHz               -16.32 dB   -17.16 dB   -15.47 dB   -15.12 dB
transient minus .ac gain            -0.006 dB   -0.006 dB   -0.006 dB   -0.005 dB
source-to-pin loss, 1 GHz           0.104 dB    0.123 dB    0.097 dB    0.082 dB
pin-to-base loss, 1 GHz             0.312 dB    0.332 dB    0.287 dB    0.232 dB
base lines apart, least (16 codes)  0.298 V     0.294 V     0.303 V     0.293 V
==================================  ==========  ==========  ==========  ==========

The r3_cmc model of rppd prints a vmax warning for every resistor whose
ends sit more than about 1.5 V above its substrate terminal, which in
this block is every resistor above VCM. The kit's model card sets no vmax
of its own, the warning changes no result, and it is left as printed.

6 Hand checks
-------------

Each kind of figure was compared once with a hand calculation, listed in
the following table. The simulated values are from the run of section 5
at tt, 27 C.

=====================  ==========================================================  ===========  ===========
figure                 hand calculation                                            hand         simulated
=====================  ==========================================================  ===========  ===========
gain, code 15, 1 GHz   RL / (Re + RE + VT / I_side), RL = 31.22, Re = 11.80,       2.61 dB      2.27 dB
                       RE = 7.13 x 4 / 2 / 8 = 1.78, VT / 3.012 mA = 8.59 ohm,
                       less 0.31 dB pin-to-base, 0.03 dB load pole, 2 alphas
range                  20log10(17 / 2)                                             18.588 dB    18.590 dB
bandwidth              1 / (2 pi RL C), C = 400 fF of load and the plan's 46 fF    11.43 GHz    11.31 GHz
                       of the 17 output devices a side
FFT gain               .ac gain at 1 GHz from the pins                             2.272 dB     2.266 dB
supply current         loads (3.3 - 3.206) / 31.22 twice, plus the chain           6.243 mA     6.243 mA
                       (3.3 - 2.759) / 2.468 k
noise figure, 1 GHz    1 + [2 (Re + RE + rb + re / 2) + 2 RL / A^2 + bias] / 100,  2.91 dB      3.09 dB
                       rb = 7.0 ohm a side (rbx + rbi of 8 devices), A = 1.41,
                       with the pin-to-base loss and base shot noise
pin-to-base loss       2.03 pF against 5.155 kohm and 60 fF at the base            0.25 dB      0.31 dB
=====================  ==========================================================  ===========  ===========

The gain comes out 0.34 dB under the hand value, which leaves out the
ideality of the model's emitter junction and the current that the
cascode node and the base resistance divert. The loss implies about 75 fF
at the base, where the hand value takes the 60 fF of the review.

7 Faults
--------

Each fault patches a copy of the project, and its build step writes the
netlist again (``make blocks``). The first three patch designs/vga.toml.
tied_complement patches the switch generator so that every pass device of
a steered finger is gated by its select, which is the failure of finding
R4 (its op and compression runs are refused by levels.py as well). The faulted figures of
the run of section 5 are listed in the following table. Every fault fails
its row at every corner.

====================  ===================  ===========  ===========  ===========  ===========  ========
fault                 row (limit)          tt           slow_hot     fast_cold    cold_mixed   caught
====================  ===================  ===========  ===========  ===========  ===========  ========
halved_degeneration   p1db (>= -18)        -19.06 dBm   -18.63 dBm   -19.78 dBm   -20.48 dBm   yes
dropped_finger        gain_range (>= 15)   13.07 dB     13.06 dB     13.08 dB     13.08 dB     yes
dropped_unit          gain_monotonic       4e-8 dB      3e-8 dB      2e-7 dB      3e-5 dB      yes
tied_complement       gain_range (>= 15)   5.17 dB      5.06 dB      5.12 dB      5.17 dB      yes
====================  ===================  ===========  ===========  ===========  ===========  ========

halved_degeneration doubles the parallel segments of the degeneration, so
Re halves and the emitter wiring is unchanged. On the schematic there is
no wiring. With the pair's own extraction in place, as in the study of
section 1.2, the faulted figures are -18.63, -17.98 and -19.40 dBm at tt,
slow_hot and fast_cold (ngspice outside signoff, 2026-12-20), so the
fault is still caught at tt and fast_cold and misses at slow_hot by
0.02 dB.
dropped_finger gives finger f3 weight 0, and dropped_unit weight 7. The
steering array then fills the unpaired column of f3 with a dummy column.
With f3 at weight 0 the block has no BO_f3 and BD_f3 nets, so the op and
compression benches stop with an ngspice error under dropped_finger,
which voids only rows that the fault does not simulate.

With the 8-power compression sweep of section 4, ``signoff run
signoff/vga.toml --only faults`` of 2026-12-20 caught all four faults in
5 min 47 s on two cores. halved_degeneration then read -19.25, -18.63,
-22.67 and -25.21 dBm at tt, slow_hot, fast_cold and cold_mixed, lower
than in the table wherever the point lies under -19 dBm (section 4).

8 Layout
--------

The block is drawn by sg13rf/blocks/vga.py and sg13rf/blocks/vga_layout.py
from the same designs/vga.toml that writes its netlist, with every
instance drawn by its primitive and placed as a cell of its own. The
instances that hold a matched pair sit on the vertical axis, from the
bottom: the coupling capacitors with INP and INN at the bottom edge, the
bias resistors, the tail mirror, the degeneration, the input pair, the
steering array and the loads beside OUTN and OUTP at the top. The switches
sit left of the array, the resistor chain left of the pair and the
decoupling left of the coupling capacitors. The tail mirror is turned so
that its reference pin faces the chain, and the degeneration and the load
are turned over so that their signal tracks face the pair and the array.
At the shipped size the block is 189.0 um by 231.4 um (43,728 um2 of
bounding box, ``make blocks`` of 2026-12-20).

The degeneration and the load are drawn as mirrored pairs
(``arrangement = "mirrored"`` in their tables): resistor A on the left,
resistor B on the right and a dummy segment between them, tied to VSS
under the tracks. The emitter feeds of the pair then land straight on
their own side's track, and no OUTP track runs beside an OUTN track. The
other resistor pairs stay interdigitated.

The routes of the block are listed in the following table. Every DC
route is sized from its instance's design current, and ``make
check-current`` holds the block to the current-density limits (section
8.3).

==========  =================================================================
net         route
==========  =================================================================
E1, E2      TopMetal1 straight down from the pair's emitter feed onto its own
            side's degeneration track, with TopVia1 and Via4 over the overlap
T           a Metal5 plate over both tail-side tracks of the degeneration, fed
            at its centre on TopMetal1 from the mirror's output
X2          the pair's collector strap on up through the channel, with a jog
            under the array's base lines, into the array's X2 strap
X1          a stack of two by two TopVia2 cuts in the channel, TopMetal2 over
            the X2 route, and a stack in the array's free Metal5 window
OUTN, OUTP  each output strap of the array drawn over all four rows and on
            up on Metal4 onto the load's track, with no cut in the path
BASE1, 2    TopMetal2 from each coupling capacitor's top plate up to the inner
            base strap of its end of the pair, BASE1 on the right
VBH, VBL    TopMetal2 columns from the decoupling plates past the chain up to
            the switch, with Metal4 runs from the chain and the switch
VCM         a TopMetal2 column left of the tail, from the decoupling plate to
            the chain, and a Metal4 run from the bias resistors
REF         Metal3 from the chain onto the mirror's reference pin
base lines  Metal3 out of the switch, a Metal4 column each, Metal5 into the
            array's bus
VDD         a TopMetal1 bar over the load's supply tracks with drops onto the
            array's upper bar, and the switch's and the chain's risers
VSS         Metal1 between the rings of neighbouring instances, and the port
            on a stack over the mirror's source bus
==========  =================================================================

The ports and the internal nets X1, X2, E1, E2, T, VBH, VBL, VCM, BASE1,
BASE2, REF and the ten base lines are labelled in the top cell on metal of
their net. tests/test_vga_layout.py checks at both sizes of tests/cases
that every such label lies on its net and that the net touches every
instance pin that the netlist puts on it, that the halves of every matched
instance mirror about the axis, and that OUTP and OUTN have equal drawn
length (30.28 um each on Metal4 at the shipped size). The block passes the
ring check (96 npn13G2 devices, each in a closed ring) and fails it with
the pair's ring removed.

8.1 Output capacitance
~~~~~~~~~~~~~~~~~~~~~~

Each output net was budgeted before the block was drawn (architecture,
section 1.3). The extracted parts of one output net are listed in the
following table, against the budget. The steering array and the load are
each extracted alone as placed in the block, the routing is the block's
total less those two, and the slow_hot column carries the wiring
capacitance scale of 1.2308 (own extraction of 2026-12-20).

===================================  ========  ===========  ===========  ===========
part of OUTN                         budget    tt           slow_hot     OUTP, tt
===================================  ========  ===========  ===========  ===========
load, 200 fF differential            400 fF    fixed        fixed        fixed
17 output devices (Cbc, Ccs)         46 fF     model        model        model
steering array output wiring         35 fF     34.41 fF     42.35 fF     34.20 fF
load resistor wiring                 10 fF     11.79 fF     14.51 fF     11.79 fF
routing (straps through the array)   10 fF     8.54 fF      10.51 fF     8.65 fF
total wiring                         55 fF     54.74 fF     67.37 fF     54.64 fF
===================================  ========  ===========  ===========  ===========

The two outputs differ by 0.1 fF. The largest parts of each total are 19.6
fF to VSS, 10.3 fF to VDD and 9.4 fF to its own side's X net. The outputs
no longer couple to each other, where the interdigitated load gave 15.8 fF
between them.

Resistance in the output path mattered as much as capacitance. The first
layout took each output up through the array on TopMetal2 with one
TopVia2 cut at each end, which put about 6 ohm of wiring between the load
and the array's collectors and gave 7.30 GHz at slow_hot (signoff run of
2026-12-20). The outputs now run on Metal4 straight onto the load's
track, and 2.7 ohm remains between the load's resistors and the array's
collectors. With the load at 1.9 um segments the lowest bandwidth at slow_hot
was then 7.92 GHz. A study on that extraction, with the load's segment
length changed in the netlist (ngspice, all 16 codes at slow_hot, the
-3 dB point read from the .ac data by interpolation, 2026-12-20), gave the figures in the following table.

===============  =====================  ===================
load segment     lowest bandwidth       gain at code 15
===============  =====================  ===================
1.90 um          7.91 GHz               +0.19 dB
1.75 um          8.36 GHz               -0.42 dB
1.72 um          8.46 GHz               -0.54 dB
1.70 um          8.53 GHz               -0.63 dB
1.68 um          8.60 GHz               -0.72 dB
===============  =====================  ===================

The shipped load uses 1.7 um segments, which on the block's own
extraction give 8.54 GHz at slow_hot (section 9). The cost is about
0.8 dB of gain at code 15 against 1.9 um.

8.2 Fixed emitter resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The resistance of each side between the pair's emitters and T that does
not scale with Re is listed in the following table, from
``python benches/vga_emitter_resistance.py`` on the block's own
extraction (2026-12-20). The emitter wiring runs from the emitters through
the pair's straps, the TopMetal1 feed and the degeneration's tracks and
risers to the resistor ends. The T wiring is the differential part of the
T plate and the degeneration's far tracks, which is what a differential
signal sees. The heads are the part of the rppd model that does not scale
with length, for one side's segments in parallel. Re is the whole
resistor of one side at the corner.

==========  ==========  ==========  ==========  ==========  ==========
corner      E1 wiring   E2 wiring   T wiring    heads       Re
==========  ==========  ==========  ==========  ==========  ==========
tt          0.764 ohm   0.757 ohm   0.233 ohm   3.889 ohm   11.80 ohm
slow_hot    1.544 ohm   1.534 ohm   0.471 ohm   3.675 ohm   12.48 ohm
fast_cold   0.409 ohm   0.404 ohm   0.134 ohm   4.136 ohm   11.19 ohm
cold_mixed  0.409 ohm   0.404 ohm   0.134 ohm   4.136 ohm   12.76 ohm
==========  ==========  ==========  ==========  ==========  ==========

The wiring is 1.0 ohm a side at tt, 2.0 ohm at slow_hot and 0.54 ohm at
the cold corners, against about 14.6 ohm of total emitter resistance at
tt with the model's own 1.78 ohm. The pair's own part is 0.30 ohm at tt
(doc/primitives.rst). The halved_degeneration fault doubles the segments,
so it halves the heads with the body and leaves only the wiring fixed.
tests/test_vga_emitter_resistance.py holds the study against a small
network whose figures are worked out in closed form.

The degeneration was not changed. On the block's own extraction the
compression point at cold_mixed, the corner with the least margin, is
-16.43 dBm, a margin of 1.57 dB to the -18 dBm limit, which lies in the
1.5 to 2 dB window that the plan sets.

8.3 Current density
~~~~~~~~~~~~~~~~~~~

``make check-current`` checks the block's own routes. Every instance is
checked alone, so at block level each net's current enters and leaves at
the instance pins that the block joins, at the instance's design current
(``pin_currents`` in sg13rf/blocks/vga.py), and the wiring between them is
solved for its current density. The worst figure is 0.938 of the limit,
on the pair's collector strap that carries X2 into the channel, and the T
route reaches 0.80 of it (run of 2026-12-20). tests/test_current.py runs
the block just under and just over its worst limit.

9 Results on the own extraction
-------------------------------

The figures of ``signoff run signoff/vga.toml`` of 2026-12-20 on the
block's own extraction (build/pex/vga.spice, 366 devices, 5,146 wire
resistors and 488 capacitors) are listed in the following table. DRC,
LVS and the extraction check pass, and every binding row is met at every
corner. The gain_mismatch figure is 3 sigma of 30 samples at tt.

========================  =========  ==========  ==========  ==========  ==========  ===========
row                       limit      tt          slow_hot    fast_cold   cold_mixed  status
========================  =========  ==========  ==========  ==========  ==========  ===========
gain_range                >= 15 dB   18.546 dB   18.512 dB   18.560 dB   18.564 dB   met
gain_monotonic            >= 0.1 dB  0.542 dB    0.543 dB    0.541 dB    0.539 dB    met
phase_spread              <= 6 deg   1.198 deg   2.272 deg   0.595 deg   0.681 deg   met
bandwidth, from the pins  >= 8 GHz   10.43 GHz   8.54 GHz    12.28 GHz   10.41 GHz   met
p1db                      >= -18     -15.44 dBm  -15.32 dBm  -15.75 dBm  -16.43 dBm  met
gain_mismatch             <= 0.5 dB  0.130 dB    not run     not run     not run     met
noise_figure              <= 12 dB   4.23 dB     6.08 dB     2.78 dB     2.90 dB     met (stretch)
area                      <= 20000   43,728 um2                                      missed (stretch)
========================  =========  ==========  ==========  ==========  ==========  ===========

The supply current and the largest Vce are listed in the following table.

===================  ==========  ==========  ==========  ==========  ==========  ==========
corner               idd -40 C   idd 27 C    idd 85 C    Vce -40 C   Vce 27 C    Vce 85 C
===================  ==========  ==========  ==========  ==========  ==========  ==========
tt                   5.911 mA    5.873 mA    5.823 mA    1.404 V     1.355 V     1.308 V
slow_hot             5.020 mA    4.931 mA    4.844 mA    1.412 V     1.371 V     1.331 V
fast_cold            6.742 mA    6.748 mA    6.733 mA    1.402 V     1.348 V     1.300 V
cold_mixed           5.599 mA    5.605 mA    5.593 mA    1.379 V     1.325 V     1.273 V
===================  ==========  ==========  ==========  ==========  ==========  ==========

The gain at code 15 is +0.66, -0.63, +1.75 and +2.16 dB and at code 0
-17.89, -19.14, -16.81 and -16.40 dB (tt, slow_hot, fast_cold,
cold_mixed). Against the schematic the block loses 1.6 dB of gain at tt
and 2.0 dB at slow_hot, from the lower load of section 8.1 and the
emitter wiring, and the noise figure rises by 0.6 to 2.0 dB. The supply
current at tt is 0.37 mA under the schematic's, and the cause was not
traced.

9.1 Faults on the own extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every parameter fault draws the block again and repeats its own
extraction in its build step (``make blocks pex-vga``), and
removed_guard_ring patches the pair's generator and is judged by the ring
check on the block (``make check-rings``), which prints "open ring" for
the 20 devices of the pair. The faulted figures of ``signoff run
signoff/vga.toml`` of 2026-12-20 are listed in the following table. The
compression figures are from the 8-power sweep, which reads a point under
-19 dBm low (section 4).

====================  ===================  ===========  ===========  ===========  ===========  ========
fault                 row (limit)          tt           slow_hot     fast_cold    cold_mixed   caught
====================  ===================  ===========  ===========  ===========  ===========  ========
halved_degeneration   p1db (>= -18)        -18.51 dBm   -17.91 dBm   -20.54 dBm   -23.67 dBm   yes
dropped_finger        gain_range (>= 15)   13.04 dB     13.03 dB     13.05 dB     13.05 dB     yes
dropped_unit          gain_monotonic       0.023 dB     -0.008 dB    0.030 dB     0.027 dB     yes
tied_complement       gain_range (>= 15)   5.19 dB      5.08 dB      5.12 dB      5.18 dB      yes
====================  ===================  ===========  ===========  ===========  ===========  ========

halved_degeneration fails the row at tt, fast_cold and cold_mixed and
passes it at slow_hot by 0.09 dB, where the emitter wiring is at its
largest (section 8.2). At the hot mix of the review (ff MOS, bcs rppd and
MIM, wcs HBT, 85 C, with the least wiring), the same faulted netlist gives
-17.58 dBm, which passes the row (ngspice on signoff's faulted netlist
outside signoff, 8-power deck, 2026-12-20). The fault is therefore caught
only at the signoff corners where the wiring is small, and the design was
not changed to catch it. dropped_finger leaves the lines of f3 without a
device, and the own extraction leaves their wiring out, so ngspice finds
every node a path to ground.

9.2 Comparison with Magic
~~~~~~~~~~~~~~~~~~~~~~~~~

The .ac and .op benches were run at tt on signoff's Magic extraction of
the same layout (``make compare-magic``, signoff/vga_magic.toml, run of
2026-12-20). Magic gives no wire resistance on any net that touches an
npn13G2. The figures are listed in the following table.

=========================  ===============  ===============  ============
figure, tt                 own extraction   Magic            difference
=========================  ===============  ===============  ============
gain at code 15, 1 GHz     0.659 dB         0.567 dB         -0.09 dB
gain at code 0, 1 GHz      -17.887 dB       -17.993 dB       -0.11 dB
lowest bandwidth           10.43 GHz        10.32 GHz        -1.0 %
phase spread, 5 GHz        1.198 deg        1.836 deg        +0.64 deg
supply current, 27 C       5.873 mA         5.855 mA         -0.3 %
largest Vce, 27 C          1.355 V          1.350 V          -0.005 V
=========================  ===============  ===============  ============

Magic's netlist leaves out the wire resistance of the output nets, which
in the own extraction adds to the load and raises the gain by about
0.1 dB. Its larger capacitance lowers the bandwidth by 1 %, and its phase
spread is larger by 0.64 deg, which is still a ninth of the limit.

10 Run time
-----------

The times are listed in the following table. The CI figures are from
.ci/run on a fresh clone with an empty HOME, on two cores (``taskset -c
4,5``) of a machine shared with other runs, on 2026-12-20. That run was
green in 2,846 s.

=============================================  ==============================
step                                           time
=============================================  ==============================
block build, cold device cache                 72 s (two cores)
block build, warm device cache                 2.4 s
own extraction of the block (flat)             167 to 220 s on one core
signoff vga, four cores                        1,215 s (spec 400 s,
                                               faults 813 s)
CI: venv                                       80 s
CI: cells and the block                        57 s
CI: own extraction of the primitives           181 s
CI: own extraction of the block                199 s
CI: pytest                                     445 s
CI: check-rings and check-current              30 s
CI: signoff primitives                         127 s
CI: signoff vga                                1,727 s (spec 576 s,
                                               faults 1,150 s)
=============================================  ==============================

The signoff vga step is most of CI. Each of the four parameter faults
extracts the whole block again (about 200 s) and runs its row at four
corners on one core, so the faults take twice the clean rows. CI runs the
8-power compression sweep and the two-code op bench of section 4, and no
row or corner is dropped.

11 Open points
--------------

1. The base levels have no row of their own. levels.py holds them in
   every op run (codes 0 and 15) and every compression run (all 16
   codes). tests/test_vga.py runs it on a netlist whose S0 complement is
   tied to S0, which both forms refuse, and on one with S1 and S2 swapped,
   which only the 16-code sweep refuses. A row on
   levels.base_split_sensed_min_v (at least 0.2 V) would let
   vga_levels.sp run alone once a corner.
2. The decoder's ngspice d_cosim bench is not written, and no 300-sample
   mismatch run was made.
3. The fault patches edit the text of the shipped designs/vga.toml (f3
   at weight 8, the degeneration at 6 segments). A file regenerated with
   other values there cannot take the patch, and signoff's faults check
   fails on it for that reason (section 2.1).
4. vga_op.sp and vga_levels.inc still solve code 0 from scratch. In the
   sweep study of section 4 that point always converged, but in 4 of 348
   runs only after dynamic gmin stepping had failed.
5. The block's own extraction is flat, so each parameter fault extracts
   the whole block again (about 3 minutes on one core). A hierarchical
   extraction with cached primitives (architecture, section 6) was written
   on the branch hier but is not landed. On the block it took 89 to 131 s
   from a warm cache against 167 to 215 s flat, and 269 to 325 s from a
   cold one, and against the flat netlist it gave the supply current
   within 0.11 %, the gain at every code within 0.04 dB and the lowest
   bandwidth within 0.1 % (runs on that branch, 2026-12-20, on a layout
   before the last changes of this section). signoff's extraction check
   was not run on its netlist.
6. KLayout's triangulation fails on the Metal4 polygon of OUTN (the load's
   track with the output strap), so that polygon's resistance is taken by
   square counting, where OUTP's is meshed. The long TopMetal2 columns of
   BASE2 and VBH gave a negative mesh element and are taken by square
   counting too. Each case is a note in the extracted netlist's head.
7. The supply current on the extraction is 0.37 mA under the schematic's
   at tt, and the cause was not traced.
8. The pair's emitter wiring on the own extraction (0.300 ohm at tt) is
   within 1.6 % of a count that takes each cut array as one node, as the
   extraction does, but 6.5 % under a count cut by cut (0.321 ohm) and
   8.8 % under the review's count (0.329 ohm). The extraction joins every
   cut of an array into one node (ARRAY_GAP_UM in sg13rf/pex/network.py),
   and with every cut its own port it gives 0.314 ohm. The low reading
   makes halved_degeneration slightly easier to catch.
9. The area is 43,728 um2 against the 20,000 um2 stretch row. The two
   capacitor arrays take 10,200 um2 of it, and the chain and switches
   stand in a column of their own.
