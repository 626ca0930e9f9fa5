.. ----------------------------------------------------------------------
.. primitives.rst  primitive cells, benches and limits
.. ----------------------------------------------------------------------

Primitive Cells
===============

1 Library
---------

Every primitive places the kit's own device PCells (library SG13_dev, run in
``klayout -zz``) and draws its wiring, dummies, guard ring and pins with
gdstk. Rule values are read by name from the kit's DRC rule JSON and layer
numbers from the kit's layer properties, and every coordinate is snapped to
the 5 nm grid. The netlist of each cell is written from its parameter file
in designs/ by separate code, so LVS compares two independent descriptions.
Every port is a pin shape and a text label on metal in the top cell.

The primitives built so far are listed in the following table, with the
area that signoff reports for the layout.

===============  ==============================  ==========
cell             parameter file                  area
===============  ==============================  ==========
guard_ring       designs/guard_ring.toml         253 um2
diffpair         designs/diffpair.toml           1,260 um2
steering_quad    designs/steering_quad.toml      3,202 um2
steering_switch  designs/steering_switch.toml    1,399 um2
===============  ==============================  ==========

The areas are from ``signoff run signoff/primitives.toml`` of 2026-12-19.
The layouts and netlists of guard_ring and diffpair are written in 4.5 s
from an empty device cache and in 0.3 s from a filled one
(``python -m sg13rf.build``, same date, 8-core machine). The steering array
adds one klayout run for its Nx = 1 device (5.3 s) and 0.1 s from the cache.

Every cell that holds npn13G2 devices is checked by ``make check-rings``
(sg13rf/checks/rings.py). It finds each device by the TRANS shape that the
npn13G2 PCell draws over it with its emitter window inside, and fails with
"open ring" and the device's place unless the device lies in a hole of the
merged region where Activ, pSD and Metal1 overlap. The PCell's own
substrate ring carries no Metal1, so it does not count. The fault
removed_guard_ring in signoff/primitives.toml removes the pair's ring and
must fail this check.

2 Guard ring (guard_ring)
-------------------------

The guard ring is a closed ptap ring of Activ, pSD, contacts and Metal1
around a given region, tied to VSS. The Activ and Metal1 bars are
ring_width_um wide, pSD encloses Activ by the pSD.c1 rule on both edges,
and contacts fill every bar at the Cnt.b1 spacing. The generator is also
called by every primitive that holds npn13G2 devices.

The standalone cell is a ring around an empty region of
region_width_um by region_height_um, with one pin, VSS. It is clean in the
kit's DRC deck and extracts in signoff. Its LVS stays open in
signoff/pending, because signoff's LVS fails a cell whose schematic holds no
device, and the ring has none by design. tests/test_guard_ring.py stands in
for it: it checks that Activ, pSD and Metal1 each merge into exactly one
polygon with one hole and that the VSS label lies on the Metal1 ring, and
it fails on a ring with one bar removed and on a ring with a one-grid gap.

3 Differential pair (diffpair)
------------------------------

3.1 Design
~~~~~~~~~~

The diffpair cell is the input pair of the VGA. Each side has 8 npn13G2
devices with Nx = 2 (findings R1 and R3 of the design review), placed in
two rows of the common-centroid patterns ABBA ABBA and BAAB BAAB, so the
centroids of the two sides coincide in both axes. Each row ends in one
shorted dummy device at both ends. Neighbouring devices share the
substrate ring that the PCell draws around each device, so the array pitch
is 7.65 um by 6.21 um.

Six Metal3 buses run over each row, one for each of C1, C2, E1, E2, B1
and B2. The emitters reach their bus through Via2 from the PCell's Metal2
emitter plate, and the collectors and bases through Via1 and a Metal2
riser. The second row swaps the order of the buses of the two sides, so
both sides see the same wiring. Metal4 straps over the dummy columns at both
ends join the buses of the two rows. A guard ring of 0.8 um encloses the
array 0.6 um outside the device rings, and the dummies are tied to it on
Metal2.

The pins are listed in the following table, in subcircuit order.

=========  ==========================================
pin        description
=========  ==========================================
C1, C2     collectors of side 1 and side 2
B1, B2     bases of side 1 and side 2
E1, E2     emitters of side 1 and side 2
VSS        ground, substrate, guard ring and dummies
=========  ==========================================

The parameters are listed in the following table.

===============  =======  ==================================================
key              default  meaning
===============  =======  ==================================================
nx               2        emitters of each device (Nx of the PCell)
units_per_side   8        devices on each side
rows             2        rows of devices, even
dummies_per_end  1        dummy devices at each end of a row
ring_width_um    0.8      width of the guard ring
ring_gap_um      0.6      space from the device rings to the guard ring
bus_width_um     0.5      width of the Metal3 buses
strap_width_um   0.8      width of the Metal4 straps
===============  =======  ==================================================

3.2 Testbenches
~~~~~~~~~~~~~~~

Both testbenches bias the cell as the VGA does. The bases are held at a
common mode of 1.5 V by ideal sources, each emitter pin returns through its
own 14 ohm resistor to a common tail node, and one ideal sink draws the full
6 mA from that node. A single sink is used because a 3 mA sink on each side
would hold the two collector currents equal at every input, so the crossing
that defines the offset would not exist. The collectors return to the supply
through equal 470 ohm resistors and zero-volt sources that read the collector
currents. The device Vce is then 1.20 V at tt, 1.16 V at slow_hot and
1.25 V at fast_cold, and stays between 1.06 V and 1.34 V over the offset
sweep.

The figures are defined in the following table.

=============  ===================  ==================================================
figure         testbench            definition
=============  ===================  ==================================================
offset_mv      diffpair_offset.sp   v(B1) - v(B2) at which I(C1) = I(C2), read from a
                                    301-point sweep of -15 mV to +15 mV
split_pct      diffpair_split.sp    100 (I(C1) - I(C2)) / (I(C1) + I(C2)) at zero
                                    differential input, signed
split_abs_pct  diffpair_split.sp    absolute value of split_pct
=============  ===================  ==================================================

A negative split_pct means that side 1 carries less current, which is the
sign of a longer emitter path on side 1.

3.3 Offset from the HBT mismatch model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's mismatch library gives every npn13G2 instance an area factor
agauss(1, 0.1, 1), which has a sigma of 10 %. The factor scales IS, IKF and
the other model currents and divides RE and RTH. The 8 devices of one side
act as one device whose area is the sum of their factors, so the relative
area difference between the two sides has a sigma of
0.1 x sqrt(2/8) = 5.0 %.

At equal collector currents the input offset is k times the relative area
difference. The terms of k are listed in the following table, for 3 mA per
side at 27 C.

=========================  ==========================================  =========
term                       expression                                  value
=========================  ==========================================  =========
saturation current         1.08 x NF x VT                              28.4 mV
model emitter resistance   IE x 7.13 ohm x 4 / Nx / 8                  5.3 mV
self-heating               -0.92 mV/K x 0.45 mW x 6.08 K/mW            -2.5 mV
k                          sum                                         31.2 mV
=========================  ==========================================  =========

The factor 1.08 is the high-injection term, because each device runs at
0.083 of its IKF and IKF scales with the area factor. The self-heating term
opposes the other two. At equal side currents the devices of the larger side
have the lower RTH, so they run cooler and need more VBE. The temperature
slope of VBE at this bias is taken from the model (emitter node 0.632 V at
-40 C and 0.747 V at 85 C).

The expected offset is therefore 1.56 mV for one sigma and 4.7 mV for
3 sigma. A deterministic check that raises the area factor of all 8 side-1
devices by 1 % moves the crossing by -0.311 mV, which is 31.3 mV per unit
of relative area, and 33.6 mV with self-heating switched off.

3.4 Limits
~~~~~~~~~~

3.4.1 Offset
^^^^^^^^^^^^

The same area factors set the model emitter resistance of each side,
7.13 ohm x 4 / Nx divided by the area sum of its 8 devices, which is
1.78 ohm at nominal. The total emitter resistance RT of one side in the VGA
is 14 ohm + 1.8 ohm + VT / 3 mA = 24.4 ohm, and the differential gain is
2 RL / (RT1 + RT2). The gain of an instance therefore follows the sum of the
two side area deviations, while the offset follows their difference. Both
have the same sigma and are independent, so the 3 sigma gain difference
between two VGA instances that comes from the pair is 0.0144 dB per mV of
3 sigma offset, from the following ratio.

  8.69 dB x 1.78 ohm / (sqrt(2) x k x RT) = 0.0144 dB/mV

The expected pair offset stands for 0.067 dB.

The pair is given 0.10 dB of the 0.5 dB gain-mismatch budget. This is
1.5 times its expected share, which covers the spread of a 30-sample
estimate with a wide margin, and it uses only 4 % of the budget's variance.
The other contributors combine in quadrature with it, so 0.49 dB remains
for the rppd degeneration and load pairs, the tail mirror and the spread of
the VGA's own 30-sample estimate. The resulting limit is a 3 sigma offset of
at most 7.0 mV. The extracted emitter wiring carries no area factor, so it
adds little to the random offset, and its systematic part is held by the
split row.

3.4.2 Current split
^^^^^^^^^^^^^^^^^^^

On the schematic the split is zero by symmetry, so on the extracted netlist
every part of it comes from the wiring. An extra emitter resistance on one
side moves the split by 100 / (2 x RT) % per ohm, where RT is the bench's
total emitter resistance per side. The sensitivities found by adding
0.25 ohm to one degeneration resistor are given in the following table.

===========  ================  ===========================
corner       split per ohm     emitter difference at 0.5 %
===========  ================  ===========================
tt           1.95 %            0.26 ohm
slow_hot     1.79 %            0.28 ohm
fast_cold    2.17 %            0.23 ohm
===========  ================  ===========================

The limit is a split_abs_pct of at most 0.5 % at every corner. At the most
sensitive corner this is an emitter wiring difference of 0.23 ohm, which
with 3 mA is an input offset of 0.7 mV. That is under half the random
offset sigma, so the systematic part stays small next to the mismatch row,
and a mirrored common-centroid layout is expected to stay well below it.

Note that the split is almost blind to the collector and base wiring.
One ohm in series with C1 moves it by 0.004 % (through Vce, the Early
voltage and self-heating), and one ohm in series with B1 by 0.002 %. The
collector wiring is harmless in the VGA, because the collectors feed the
cascode emitters, and the base wiring is part of the input network.

The proposed rows are listed in the following table. split_pct is printed
for its sign and gets no row.

===========  ============================  ===================  ==========  =======================
row          figure                        statistic            limit       corners
===========  ============================  ===================  ==========  =======================
pair_offset  diffpair_offset.offset_mv     3 sigma, 30 samples  max 7.0 mV  tt
pair_split   diffpair_split.split_abs_pct  every run            max 0.5 %   tt, slow_hot, fast_cold
===========  ============================  ===================  ==========  =======================

3.5 Results
~~~~~~~~~~~

The rows measured by ``signoff run signoff/primitives.toml`` of 2026-12-19
on the netlist that Magic extracted from the layout (with wiring
capacitance) are given in the following table.

===========  =========================  ==================  ==========
row          condition                  measured            limit
===========  =========================  ==================  ==========
pair_offset  tt, 3 sigma of 30 samples  5.86 mV             max 7.0 mV
pair_split   tt                         2.9e-12 %           max 0.5 %
pair_split   slow_hot                   2.1e-12 %           max 0.5 %
pair_split   fast_cold                  2.0e-12 %           max 0.5 %
===========  =========================  ==================  ==========

signoff uses the seeds 1 to 30. The 30 samples have a mean of 0.03 mV and a
sigma of 1.95 mV. The same extracted netlist was run standalone with
ngspice-45 for the 300 seeds 101 to 400, which gave a sigma of 1.69 mV and a
3 sigma offset of 5.07 mV. Over the ten 30-seed blocks of that run the
3 sigma figure ranged from 3.75 mV to 5.95 mV, so the 30 seeds of signoff
sit near the top of the spread and the hand value of 4.7 mV lies inside it.

Magic extracts no wire resistance on the npn13G2 terminals, so the split
on the extracted netlist is zero to the simulator's precision and the row
cannot yet see an emitter wiring difference. The row is kept so that it
holds the layout once the extraction gives those wires resistance.

Both testbenches were also run standalone during design on a schematic
stand-in of the cell (16 devices and 2 shorted dummies, no wiring), with
the kit's HBT corner libraries and the seed set by .option seed. The offset
results are given in the following table, with sigma as the sample standard
deviation.

==================================  =====  =========  =========  ========
run                                 runs   mean       sigma      3 sigma
==================================  =====  =========  =========  ========
offset_mv, tt, seeds 1 to 30        30     0.24 mV    1.32 mV    3.95 mV
offset_mv, tt, seeds 1001 to 1300   299    0.09 mV    1.56 mV    4.69 mV
==================================  =====  =========  =========  ========

Seed 1234 gave no figure (section 3.6). The stand-in numbers its devices
in another order than the extracted netlist, so the same seed draws
different area factors for the same device, and the 3 sigma figures of the
two seed ranges differ for that reason.

3.6 Convergence
~~~~~~~~~~~~~~~

The first operating point of the npn13G2 model does not always converge by
plain Newton iteration. At 85 C every run of the split testbench prints the
model's "temperature limiting function received NaN" note and recovers by
gmin stepping. Under mismatch a shorted dummy device with an area factor
below about 0.83 does the same, which affected 36 of 330 samples. In one of
them (seed 1234) gmin stepping, source stepping and the transient operating
point all failed, so that run produced no figure. The runs that recovered
gave the same offset as runs with the dummy mismatch switched off.

4 Steering array (steering_quad)
--------------------------------

4.1 Design
~~~~~~~~~~

The steering array is the cascode current-steering core of the VGA. Its
fingers come from designs/steering_quad.toml and are listed in the following
table. Each unit of weight is four npn13G2 devices of Nx = 1: an output and
a dump device on each side.

=======  ======  =================================
finger   weight  state
=======  ======  =================================
base     2       output devices always on
f0       1       output when S0 is high
f1       2       output when S1 is high
f2       4       output when S2 is high
f3       8       output when S3 is high
=======  ======  =================================

The 68 devices are placed in 4 rows of 17 unit columns, with one dummy at
both ends of every row. Rows 0 and 1 hold side 1 and rows 2 and 3 side 2.
Each unit column holds the output and the dump device of one unit of side 1,
one above the other, and the point mirror of every device about the array
centre is the same finger and role on side 2. The columns of a finger are
mirror pairs, with the one odd finger (f0) in the centre column, so the
output and the dump devices of every finger share the array centroid, and
for every finger of even weight they share it on each side too. Within a
finger the output device alternates between the upper and the lower row
from column to column.

Each row carries three Metal3 tracks: the emitter node of its side (X1 or
X2), its output (OUT1 or OUT2) and the dump collectors (VDD). The order of
the output and VDD tracks alternates from row to row. Metal4 straps over
the dummy columns at both ends join the rows. Each unit column has two
Metal4 base lines, one for its output devices and one for its dump devices,
and ten Metal5 buses over the array join the lines of each finger into the
pins BO_name and BD_name. A guard ring of 0.8 um encloses the array.

The pins are listed in the following table, in subcircuit order.

==================  ==================================================
pin                 description
==================  ==================================================
X1, X2              emitter nodes, the collectors of the input pair
OUT1, OUT2          collectors of the output devices of side 1 and 2
VDD                 collectors of every dump device
BO_name, BD_name    base lines of the output and dump devices of a
                    finger, in the order base, f0, f1, f2, f3
VSS                 substrate, guard ring and dummies
==================  ==================================================

4.2 Testbench and limit
~~~~~~~~~~~~~~~~~~~~~~~

benches/steering_quad_fraction.sp draws 3 mA from each of X1 and X2, holds
OUT1 and OUT2 at 3.21 V (the output level at code 15) and the dump
collectors at 3.3 V, and drives every base line from ideal 2.77 V (VBH) and
2.47 V (VBL) sources. For each of the 16 codes it takes the output fraction
as the output current of both sides over the output and dump current, and
prints its error against (2 + code) / 17 in percent. The figure
frac_err_max_pct is the largest magnitude over the codes.

The limit is 2.0 % at every corner. One percent of fraction error is
0.087 dB of gain, and the smallest gain step, between codes 14 and 15, is
0.53 dB. Two adjacent codes with 2 % errors of opposite sign still leave a
step of 0.18 dB, above the 0.1 dB of the gain_monotonic row.

The errors measured by ``signoff run signoff/primitives.toml`` of
2026-12-19 on the extracted netlist are given in the following table, in
percent.

=====  ==========  ==========  ==========
code   tt          slow_hot    fast_cold
=====  ==========  ==========  ==========
0      -0.50       -0.36       -0.66
1      -0.47       -0.36       -0.62
3      -0.41       -0.32       -0.53
7      -0.27       -0.23       -0.36
8      -0.24       -0.20       -0.31
14     -0.04       -0.04       -0.04
15     -0.00       -0.01       -0.00
=====  ==========  ==========  ==========

The error comes from the 90 mV higher collector voltage of the dump
devices. A standalone run of the same bench on the schematic with the
outputs at 3.3 V gave 0.009 % at code 0, so the array itself divides
exactly, and the remaining error is the Early effect and self-heating of
the model. It vanishes at code 15, where no dump device is on.

5 Steering switch (steering_switch)
-----------------------------------

5.1 Design
~~~~~~~~~~

The steering switch moves the two base lines of every finger of the
steering array between the high level VBH (2.77 V) and the low level VBL
(2.47 V). Each base line has two sg13_hv_pmos pass devices, one to each
level. A PMOS is used for both levels because an NMOS with its gate at
3.3 V and its source near 2.5 V would not turn on. The select S_n of a
steered finger is the only control pin of that finger, and its complement
SB_n is made inside the cell by an inverter of one sg13_hv_nmos and one
sg13_hv_pmos, so the two lines of a finger can never be driven to the same
level from outside (finding R4 of the design review). Every PMOS bulk is at
VDD and the NMOS bulk is at VSS.

The gates of the four pass devices of a steered finger are given in the
following table. A pass device is on when its gate is at 0 V.

=============  ==========  =====  ======  ================
device         line        level  gate    on when
=============  ==========  =====  ======  ================
output_VBH     BO_fn       VBH    SB_n    S_n high
output_VBL     BO_fn       VBL    S_n     S_n low
dump_VBH       BD_fn       VBH    S_n     S_n low
dump_VBL       BD_fn       VBL    SB_n    S_n high
=============  ==========  =====  ======  ================

The base finger has no select. Its output line is tied to VBH and its dump
line to VBL through one pass device each with the gate at VSS, so every
unit device of the array sees the same switch in its base path. The two
devices that would always be off are left out.

The width of every pass device is the unit width times the finger weight,
drawn as one finger of the unit width per unit of weight, so the switch
resistance seen by every unit device is the same. The sizes are listed in
the following table.

========================  =============  =====  =======  ==
device                    model          w      l        ng
========================  =============  =====  =======  ==
pass device, base and f1  sg13_hv_pmos   8 um   0.4 um   2
pass device, f0           sg13_hv_pmos   4 um   0.4 um   1
pass device, f2           sg13_hv_pmos   16 um  0.4 um   4
pass device, f3           sg13_hv_pmos   32 um  0.4 um   8
inverter pull-down        sg13_hv_nmos   1 um   0.45 um  1
inverter pull-up          sg13_hv_pmos   1 um   0.4 um   1
========================  =============  =====  =======  ==

The unit width of 4 um was chosen from the switch drop. One unit of
weight carries the base current of two npn13G2 unit devices of 176 uA. The
kit model gives a beta of 106 to 203 at that current and a Vce of 1.3 V
over the HBT corners and -40 C to 85 C, lowest at bcs and 85 C, so the
design value is 1.76 uA per device (beta 100). At 3.52 uA the on-resistance
of a 4 um switch is given in the following table.

=========  =================  ======================  =====================
corner     temperature        to VBH                  to VBL
=========  =================  ======================  =====================
tt         27 C               1.45 kohm               1.73 kohm
ss         85 C               2.00 kohm               2.30 kohm
ff         -40 C              1.06 kohm               1.29 kohm
=========  =================  ======================  =====================

The switch to VBL is the weaker one because its source sits 0.3 V lower.
A 2 um unit would have dropped 16 mV at ss and 85 C, too close to the
20 mV limit of section 5.4, and a wider unit only adds area and gate
capacitance. The inverter drives static gates only, so it is kept at the
smallest convenient size.

5.2 Layout
~~~~~~~~~~

The cell has one row for each finger, from the bottom base, f0, f1, f2
and f3. Each row has a gate zone at the bottom, the devices in the middle
and a tie zone at the top. From the left a row holds the ptap and the
inverter NMOS outside the NWell, a Metal3 jog that carries SB_n from the
inverter drains down to its track, the inverter PMOS, then the Metal3
straps of VDD, VBH and VBL, and then the pass devices in the order
output_VBH, dump_VBL, dump_VBH, output_VBL. The VSS, VDD, VBH and VBL straps
run over every row.

Four Metal2 tracks run over the pass devices of a row (BO, BD, VBL and VBH
from the bottom). Every source column reaches its level track and every
drain column its line track through one Via1. Two neighbouring devices
with the same gate net share a poly bar under the row, which carries one
contact for each gate finger and a Metal1 strip down to the select or
complement track on Metal2. An ntap1 strip, 1 um wide (NBL.a), runs over
each row in the NWell and ties it to VDD, so every P+ region is well within
the LU.a distance of a tie. The strip is raised so that its nBuLay keeps
the NBL.f space from the pass devices. One NWell covers every PMOS and
ntap, and one ThickGateOx rectangle covers every device. All spacings and
enclosures are read from the kit's rule file by name.

The cell is 34.15 um by 40.96 um, which is 1,399 um2. The rows are as long
as their fingers, so the right part of the lower rows is empty NWell.

5.3 Pins and parameters
~~~~~~~~~~~~~~~~~~~~~~~

The pins are listed in the following table, in subcircuit order.

==================  =====  ==================================================
pin                 layer  description
==================  =====  ==================================================
S0, S1, S2, S3      M2     finger selects, 3.3 V logic, at the left end of
                           each finger row
VBH, VBL            M3     high and low base levels, at the top of the straps
BO_base, BD_base    M2     output and dump base lines of the base finger
BO_fn, BD_fn        M2     output and dump base lines of finger fn, in the
                           order f0, f1, f2, f3, at the right end of each row
VDD                 M3     3.3 V, PMOS bulks and inverter supply
VSS                 M3     ground, substrate, base-finger gates
==================  =====  ==================================================

The parameters of designs/steering_switch.toml are listed in the following
table. The finger table drives both the layout and the netlist. Its
steered fingers must be named f0, f1, ... in order, and each one adds a
select pin, an inverter and a row.

=======================  ========  ==============================================
key                      default   meaning
=======================  ========  ==============================================
unit_width_um            4.0       pass device width for one unit of weight
pass_length_um           0.4       pass device length, at least Gat.a4
inverter_nmos_width_um   1.0       inverter pull-down width
inverter_nmos_length_um  0.45      inverter pull-down length, at least Gat.a3
inverter_pmos_width_um   1.0       inverter pull-up width
inverter_pmos_length_um  0.4       inverter pull-up length, at least Gat.a4
track_width_um           0.4       width of the Metal2 tracks and the Metal3 jog
strap_width_um           1.0       width of the Metal3 straps and of the pins
fingers                  table     weight of each finger: base 2, f0 1, f1 2,
                                   f2 4, f3 8
=======================  ========  ==============================================

5.4 Testbench and limits
~~~~~~~~~~~~~~~~~~~~~~~~

benches/steering_switch_levels.sp feeds VDD from the corner's supply and
VBH and VBL from ideal sources. Each base line is loaded by an ideal sink of
weight x 2 x 1.76 uA, the base current of the two unit devices of each unit
of weight at beta 100. The bench steps S3 to S0 through the 16 codes with
``alter`` and an operating point for each, prints the ten line levels of
every code on a line of their own, and then prints the figures defined in
the following table.

=========================  ===========================================================
figure                     definition
=========================  ===========================================================
level_err_max_mv           largest deviation of any base line from its intended level
                           (VBH or VBL) over all codes and fingers
level_complement_min_mv    smallest V(BO) - V(BD) of a steered finger over all codes,
                           with the sign of the intended sense, so that a swapped
                           sense gives about -300 mV
level_spread_mv            largest difference between the lines meant to be at VBH
                           at one code, over all codes
=========================  ===========================================================

The level error is held to at most 20 mV at every corner, for the
following reasons.

1. The lines at VBH feed the on devices, so their sag lowers the cascode
   emitter node by the same amount and raises the cascode Vce. With 20 mV
   the dump cascode reaches 1.44 V at -40 C, which keeps 0.16 V to the
   1.6 V limit of the model.
2. A line pair that has lost 20 mV still keeps its off device at least
   280 mV below its on device. At 85 C the off device then carries about
   1.1e-4 of the current of its partner, which is negligible against the
   smallest gain step of 6.25 %.
3. The row is pessimistic. The model's lowest beta is 106, not 100, and in
   the VGA a line at VBL carries almost no base current, while the bench
   loads it as fully as a line at VBH.

The complement is held to at least 260 mV, which is 300 mV less 20 mV on
each line of a pair. The row exists to catch a swapped sense.

The spread has no row. Two lines at VBH that differ by 1 mV move 3.9 % of
current between their unit devices at 27 C, but with weight-scaled switches
every line at VBH drops by the same amount, and the figure shows what the
wiring adds.

The rows are listed in the following table.

=================== ================================================ =========== =======================
row                 figure                                           limit       corners
=================== ================================================ =========== =======================
switch_level_error  steering_switch_levels.level_err_max_mv          max 20 mV   tt, slow_hot, fast_cold
switch_level_sense  steering_switch_levels.level_complement_min_mv   min 260 mV  tt, slow_hot, fast_cold
=================== ================================================ =========== =======================

5.5 Results
~~~~~~~~~~~

``signoff run signoff/primitives.toml`` of 2026-12-19 found no DRC error
in the cell, matched its layout to its netlist and extracted 130 fF of
wiring capacitance. The figures on the extracted netlist (with wiring
resistance and capacitance) are given in the following table, together
with a standalone ngspice-45 run of the same bench on the schematic
netlist. level_spread_mv is from an earlier signoff run of the cell alone
with the same layout.

=========  ============================  ============================  ============================
corner     level_err_max_mv              level_complement_min_mv       level_spread_mv
=========  ============================  ============================  ============================
tt         6.55 (schematic 6.10)         301.0 (schematic 301.0)       0.30 (schematic under 0.001)
slow_hot   8.54 (schematic 8.09)         301.1 (schematic 301.1)       0.30 (schematic under 0.001)
fast_cold  4.98 (schematic 4.54)         300.8 (schematic 300.8)       0.30 (schematic under 0.001)
=========  ============================  ============================  ============================

The largest error is always on the VBL lines of f3, whose switches are the
weaker ones. The wiring adds about 0.45 mV to the error and all of the
spread. The spread comes from the f3 row, whose output line is fed at the
left end of the row and leaves at the right end, and whose Metal2 tracks
carry eight times the current of the f0 row over a row five times longer.
It is 1.1 % of the current of the f3 unit devices at 27 C and at the bench
load. Tracks of 0.7 um were tried and gave 0.22 mV for 7 % more area, so
they were not kept. A test of the bench with the gates of one finger
swapped gave a complement of -301 mV and an error of 306 mV on the
schematic.
