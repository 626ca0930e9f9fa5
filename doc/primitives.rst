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
area that signoff reports for the layout before and after the repairs of
findings R8 to R11.

===============  ==============================  ==========  ==========
cell             parameter file                  before      area
===============  ==============================  ==========  ==========
guard_ring       designs/guard_ring.toml         253 um2     253 um2
diffpair         designs/diffpair.toml           1,260 um2   1,260 um2
steering_quad    designs/steering_quad.toml      3,202 um2   3,582 um2
steering_switch  designs/steering_switch.toml    1,399 um2   1,399 um2
resistor_pair    designs/resistor_pair.toml      1,132 um2   1,132 um2
tail_mirror      designs/tail_mirror.toml        4,977 um2   4,977 um2
cap_array        designs/cap_array.toml          5,634 um2   5,634 um2
===============  ==============================  ==========  ==========

The areas are from ``signoff run signoff/primitives.toml`` in ``make test``
of 2026-12-20, and the figures before from the runs of 2026-12-19 and
2026-12-20 before the repairs. The steering array grew by the TopMetal1
supply bars above and below its guard ring.
``python -m sg13rf.build`` writes the layouts and netlists of all seven cells
in 37 s from an empty device cache, most of it one klayout start of about
5 s for each cell that needs new PCells, and in 1.0 s from a filled cache
(same date, 8-core machine).

Every cell that holds npn13G2 devices is checked by ``make check-rings``
(sg13rf/checks/rings.py). It finds each device by the TRANS shape that the
npn13G2 PCell draws over it with its emitter window inside, and fails with
"open ring" and the device's place unless the device lies in a hole of the
merged region where Activ, pSD and Metal1 overlap. The PCell's own
substrate ring carries no Metal1, so it does not count. The fault
removed_guard_ring in signoff/primitives/diffpair.toml removes the pair's
ring and must fail this check.

Every build of a cell first removes its layout, netlist and own extraction
from build/, and writes the new layout and netlist under temporary names
that are renamed only when both are complete. A cell whose build fails
therefore leaves none of them, and the other cells named are still built.
The build then exits non-zero and names each failed cell with its reason.
Two builds of the same files give byte-identical GDS, because the cells are
written in name order with a fixed time stamp (2000-01-01) and KLayout
writes the device cache without time stamps. Both are tested in
tests/test_build.py.

1.1 Own extraction
~~~~~~~~~~~~~~~~~~

Every cell is signed off on its own extraction, which ``python -m sg13rf.pex
CELL`` writes to build/pex/CELL.spice and signoff/primitives.toml names in its
``extracted`` key. ``make pex`` runs it for every cell, two at a time. Magic
extracts no wire resistance on a net that touches an npn13G2 terminal, so the
own extraction gives every net its wire and via resistance instead. The
netlist has the schematic's subcircuit name, port order and net names, so the
benches and their probes run on it unchanged. A run that fails for any reason
leaves no netlist.

The extraction takes its steps in the following order.

1. The wiring nets are extracted from the drawn GatPoly (less the rppd
   bodies), Cont, Metal1 to TopMetal2 and the vias between them, and are
   named by the text labels of the top cell. A copy of the layout gets a
   label on every unlabelled net and on every n-well, so that the kit's deck
   and klayout-pex name each net as the wiring extraction does.
2. The devices come from the kit's KLayout LVS deck (sg13g2.lvs, run flat
   and without device merging) on that copy. ptap1 and ntap1 are wires that
   join a well or the substrate to its metal net. A device of any other kind
   than those in the table below stops the extraction, and so does a net
   without a label and without a device terminal.
3. Every device terminal becomes a port of its net, on the conductor given
   in the table below. Terminals whose ports overlap share one node.
4. Each conductor polygon is meshed by klayout.pex's tesselation extractor
   (minimum b of 1.0), with every terminal, pin shape and via array on it as
   a polygon port, and is reduced to a resistor between every pair of
   ports. Cuts of one layer closer than 0.5 um are one array, written as one
   resistor of the parallel value of its cuts. The metal under an array is
   then one node, which makes the wiring read low. On the earlier pair
   layout, with a port for every cut, the resistance from E1 and E2 to the
   emitters came out 5.03 and 4.90 ohm against 4.80 and 4.68 ohm, 4.5 %
   higher, but the larger cells then gave netlists that ngspice ran about
   20 times slower. An element under 1e-4 of the
   conductance at its ends is left out, and so is a negative element under
   1 % of it, which the mesh gives now and then. A larger negative element
   stops the extraction. Where KLayout's triangulation stops on a polygon,
   square counting serves for that polygon, and a note line in the netlist
   and the command's output says so. The guard rings of diffpair and
   steering_quad are such polygons.
5. Every wire and via resistor is written with the TC1 of its layer and a
   scale parameter that moves it to the minimum, typical or maximum value at
   wire_corner = -1, 0 or 1 (see below).
6. The capacitance comes from klayout-pex 0.6.12 in CC mode with its 2.5D
   engine, installed in .venv-pex, on the labelled copy. Every capacitor is
   placed between the pin nodes of its two nets. Capacitance to the
   substrate goes to VSS, and capacitance to a well goes to the net that its
   taps reach. klayout-pex does not recognise the cap_cmim devices of the
   deck and counts their plates as wiring, so the plate capacitance of each
   cap_cmim (w x l x 1.50 fF/um2, the area term of klayout-pex's own MIM
   dielectric) is taken out of the coupling between its two nets. Every
   capacitor is written with the scale parameter wire_cap (see below).

KLayout's network extractor (RNetExtractor) is not used whole, because it
joins a via to its metal at a single point, whose spreading resistance
depends on the mesh, and its square counting takes a wide, short piece such
as a pad between two via arrays as a wire along its long side, which gives
0 ohm between the two arrays.

The ports of the device terminals are given in the following table.

==============  ============================  =====================================================
device          terminal                      port
==============  ============================  =====================================================
npn13G2         C, B, E                       Metal1 over the terminal's contacts inside the device
npn13G2         S                             pin node of the substrate's net, no resistance
MOS             S, D                          the diffusion, which joins the contacts as one node
MOS             G                             the gate on GatPoly, with the poly to its contacts
MOS             B                             pin node of the well's or substrate's net
rppd            1, 2                          Metal1 over the contacts of the head
rppd            bulk                          pin node of the substrate's net
cap_cmim        top, bottom                   TopMetal1 and Metal5 over the whole plate
==============  ============================  =====================================================

The npn13G2 model holds the resistance of the device down to its contacts,
and the rppd netlist line has postsim = 0, so that the kit's model carries
the heads and their contacts. Substrate and well resistance is not
extracted.

The resistance of every layer is read from the kit's interconnect file
(libs.tech/parasitics/itf/sg13g2_typ.itf). sg13rf/pex/wire_corners.toml holds
the minimum, typical and maximum values and the TC1 of each layer from the
*SG13G2 Open Source Process Specification*, Rev. 1.2, sections 2.7, 2.13 and
2.14, and the extraction stops when a typical value there differs by more
than 1 % from the interconnect file's. The specification gives no salicided
Activ sheet resistance, and Activ carries no resistance in the extraction
(it lies only under MOS source and drain ports), so Activ has no spread.
Each layer's scale is 1 + a c + b c^2 with c = wire_corner, which gives the
three values exactly. A missing or garbled interconnect file, a conductor or
via that the file lacks, and a via that joins an undefined conductor stop
the extraction.

klayout-pex gives typical capacitance. Section 2.17 of the same
specification gives the interconnect area capacitances the spread in the
following table, and wire_corners.toml holds them in its area_capacitance
table.

=======================  =======  ======  =======  =============  =============
pair                     minimum  target  maximum  minimum ratio  maximum ratio
=======================  =======  ======  =======  =============  =============
Metal1 to Activ          49       59      69       0.8305         1.1695
Metal1 to substrate      31       37      43       0.8378         1.1622
Metal1 to Metal2         54       68      82       0.7941         1.2059
Metal2 to Metal3         54       68      82       0.7941         1.2059
Metal3 to Metal4         54       68      82       0.7941         1.2059
Metal4 to Metal5         54       68      82       0.7941         1.2059
TopMetal1 to Metal5      36       42.5    49       0.8471         1.1529
TopMetal2 to TopMetal1   10       13      16       0.7692         1.2308
=======================  =======  ======  =======  =============  =============

Values are in aF/um2, and the ratios are to the target. klayout-pex gives
each capacitor as one total and not by the layer pairs that make it up, so
every wiring capacitor is written with one scale, wire_cap = 1 + a c + b c^2
with c = wire_corner, which is the smallest minimum ratio of the table at
c = -1 and the largest maximum ratio at c = 1. Both come from TopMetal2 to
TopMetal1, so wire_cap = 1 + 0.230769 c, which is 0.7692 at fast_cold, 1 at
tt and 1.2308 at slow_hot. The specification gives no spread of the fringe
capacitance, and the scale is applied to the whole capacitor. At slow_hot
the maximum capacitance is taken with the maximum resistance, which bounds
the bandwidth, because the specification gives the two in separate tables
with no correlation. An entry that is missing, unknown, not ordered minimum
to maximum or not a number stops the extraction. tests/test_pex_corners.py
runs one plate capacitor of the netlist writer in ngspice at c = -1, 0 and
1 against 10/13, 1 and 16/13 of its value (within 0.1 %), and reads the
scale from data files with the extreme entry first and last.

The hand checks of tests/test_pex_resistance.py and tests/test_pex_extract.py
are given in the following table. Each case is drawn by the library
(tests/cases/pex/make_cases.py), and the figures are from a run of the tests'
code of 2026-12-20.

=============================================  ===========  ===========  =========
case                                           extracted    hand         tolerance
=============================================  ===========  ===========  =========
Metal3 wire, 1 um by 99.8 um                   8.7824 ohm   8.7824 ohm   1 %
Metal1 wire, 0.5 um by 99.8 um                 21.956 ohm   21.956 ohm   1 %
Via1 array of 36 cuts, the cuts alone          0.2500 ohm   0.2500 ohm   1 %
Metal3 wire fed from the centre                2.1934 ohm   2.1956 ohm   1 %
Metal2 trunk to the short branch               1.499 ohm    1.522 ohm    5 %
Metal2 trunk to the long branch                2.609 ohm    2.666 ohm    5 %
Metal1 plate of 50 um by 50 um to substrate    95.5 fF      81.2 fF      30 %
=============================================  ===========  ===========  =========

The centre-fed wire is compared with a quarter of the same wire fed from one
end, in both orders of its two end taps. The hand value of a branch counts
the squares of the trunk and the branch and the corner square as half. The
plate's hand value is a parallel plate through the interconnect file's
dielectrics below Metal1 (1.24 um) plus a fringe on each edge of half the
side term of Sakurai's line formula. klayout-pex places Metal1 at 1.04 um,
which gives most of its 18 % over the hand value. The wire and via scaling
is run in ngspice at the three corners and at -40, 27 and 85 C against the
hand values (within 0.01 %).

The extraction of each cell is given in the following table, from the
``make pex`` step of ``make test`` in CI on two cores on 2026-12-20 (two
cells at a time, 209 s for all seven). Most of the time is klayout-pex's
run and the deck's.

===============  =======  =========  ==========  ====
cell             devices  resistors  capacitors  time
===============  =======  =========  ==========  ====
guard_ring       0        0          0           23 s
diffpair         16       236        27          37 s
steering_quad    68       1,038      135         82 s
steering_switch  72       947        151         64 s
resistor_pair    12       110        13          24 s
tail_mirror      124      1,792      5           82 s
cap_array        16       146        14          21 s
===============  =======  =========  ==========  ====

The deck leaves out the shorted dummy devices, which carry no current.

The wiring of the main nets on the own extraction is given in the following
table. Each figure is the resistance from the pin to the device terminals of
the net, with 1 A drawn equally at every terminal, at each corner, and the
largest resistance from the pin to a single terminal at tt. The figures were
computed with sg13rf/pex/resistance.py from the netlists of the run above,
with each resistor scaled at each corner as ngspice scales it.

===============  ====  =========  ==========  ==========  ===========  ===========
cell             net   terminals  tt          slow_hot    fast_cold    largest, tt
===============  ====  =========  ==========  ==========  ===========  ===========
diffpair         E1    8          0.371 ohm   0.757 ohm   0.204 ohm    2.89 ohm
diffpair         E2    8          0.371 ohm   0.757 ohm   0.204 ohm    2.89 ohm
diffpair         C1    8          1.95 ohm    4.05 ohm    1.11 ohm     11.5 ohm
diffpair         C2    8          1.97 ohm    4.07 ohm    1.12 ohm     11.3 ohm
steering_quad    X1    34         0.447 ohm   0.863 ohm   0.261 ohm    4.24 ohm
steering_quad    X2    34         0.447 ohm   0.863 ohm   0.261 ohm    4.24 ohm
steering_quad    OUT1  17         2.21 ohm    4.28 ohm    1.29 ohm     18.6 ohm
steering_quad    OUT2  17         2.21 ohm    4.28 ohm    1.29 ohm     18.6 ohm
steering_quad    VDD   34         1.13 ohm    2.05 ohm    0.655 ohm    14.0 ohm
resistor_pair    A1    6          0.136 ohm   0.289 ohm   0.077 ohm    0.72 ohm
resistor_pair    A2    6          0.123 ohm   0.270 ohm   0.068 ohm    0.64 ohm
tail_mirror      OUT   60         0.88 ohm    1.35 ohm    0.547 ohm    8.3 ohm
tail_mirror      REF   126        3.46 ohm    6.08 ohm    2.08 ohm     24.3 ohm
===============  ====  =========  ==========  ==========  ===========  ===========

The pair's emitter wiring was 4.80 and 4.68 ohm at tt on the earlier layout
and 0.371 ohm in the table above, which is from the extraction that joined
one emitter window of each device. With every window joined (finding R21)
the pair_emitter_wiring row reads 0.300, 0.600 and 0.165 ohm at tt,
slow_hot and fast_cold (section 3.4.3). The steering array's X
wiring was 5.52 and 6.79 ohm, and its output wiring 5.99 and 7.29 ohm.

The rows of signoff/primitives.toml on the own extraction are given in the
following table, from ``signoff run signoff/primitives.toml`` in ``make
test`` of 2026-12-20. A mismatch row gives the 3 sigma figure of its 30
samples at tt. The wiring capacitance is extracted once, so the two
output-capacitance rows hold the same figure at every corner.

========================  ============  ==========  ==========  ==========
row                       limit         tt          slow_hot    fast_cold
========================  ============  ==========  ==========  ==========
pair_offset               7.0 mV        5.60 mV
pair_split                0.5 %         0.0004 %    0.0006 %    0.0002 %
pair_emitter_wiring       1.0 ohm       0.300 ohm   0.600 ohm   0.165 ohm
pair_emitter_match        1.0 %         0.039 %     0.030 %     0.043 %
steering_fraction         2.0 %         0.757 %     0.646 %     0.862 %
steering_out_cap          60 fF         34.41 fF    34.41 fF    34.41 fF
steering_out_match        2.0 fF        0.210 fF    0.210 fF    0.210 fF
switch_level_error        20 mV         0.80 mV     2.80 mV     0.15 mV
switch_level_sense        260 mV        300.1 mV    300.3 mV    300.0 mV
cap_value_min, max        1.8, 2.5 pF   2.076 pF    2.278 pF    1.873 pF
cap_match                 0.15 %        0.0071 %    0.0236 %    0.0009 %
cap_mismatch              0.3 %         0.101 %
top_shunt                 30 fF         20.96 fF    20.96 fF    20.96 fF
top_shunt_match           1.5 fF        0.021 fF    0.021 fF    0.021 fF
resistor_value_a, b       12.92, 15.18  13.93 ohm   15.11 ohm   13.00 ohm
resistor_ratio            0.995, 1.005  1.0000      1.0000      1.0000
resistor_ratio_mismatch   9.8 %         1.90 %
mirror_error              4.0 %         2.48 %      2.98 %      2.22 %
mirror_mismatch           2.3 %         1.09 %
========================  ============  ==========  ==========  ==========

1.2 Own extraction against Magic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m sg13rf.pex.compare CELL ...`` compares the own netlist net by
net with Magic's netlist of the same layout, read from build/pex and
build/extracted unless --own and --magic name other folders. For every net
it prints the total capacitance, the sum of every wire capacitor that
touches the net. For every pin whose net has wire resistors in either
netlist it prints the resistance from the pin node to the device terminals
at the typical wire corner, as the largest value to one terminal and as the
mean terminal voltage when 1 A leaves the pin split equally among all
terminals (equal). A terminal on the pin node counts as zero ohm. A
difference is own / Magic - 1, marked with an asterisk over 10 %.

The figures below are from a run of 2026-12-20. ``make cells`` and ``make
pex JOBS=3`` built and extracted all seven cells. Magic's netlists were
written by ``signoff extract`` on a copy of signoff/primitives.toml without
its ``extracted`` key, with which signoff extract would write the own
netlist. resistor_pair was extracted in this run and the other six earlier
that day, and the Magic extractions inside the bench runs of section 1.2.3
gave the same netlists, up to node names in steering_switch. Both sets were compared with ``python -m
sg13rf.pex.compare --own DIR --magic DIR`` in 3 s.

diffpair and steering_quad were rerun later on 2026-12-20 on their redrawn
layouts (sections 3.1 and 4.1), and their rows in sections 1.2.1 to 1.2.3
are from that run. ``make cells CELLS="diffpair steering_quad"`` built them,
and ``make pex CELLS="diffpair steering_quad" JOBS=2`` extracted them in
62 s. ``signoff extract`` wrote Magic's netlists in 5 s on the copy without
``extracted``, with ``-D CELL=none`` for the other five cells, and ``python
-m sg13rf.pex.compare --own build/pex --magic build/extracted diffpair
steering_quad`` compared them in 0.6 s. The Magic extractions inside the
bench runs of section 1.2.3 gave the same two netlists. steering_quad was
extracted and compared once more, by the same commands, after its supply
straps moved from Metal4 to TopMetal1, and its rows are from that last run.

1.2.1 Capacitance
^^^^^^^^^^^^^^^^^

The total capacitance of each net is given in the following table.

===============  ===================  ========  ==============  ==========
cell             net                  own (fF)  Magic (fF)      difference
===============  ===================  ========  ==============  ==========
guard_ring       VSS                  0.000     0.000           +0.0 %
diffpair         C1                   39.960    58.781          -32.0 % *
diffpair         C2                   37.360    51.998          -28.2 % *
diffpair         B1                   33.408    49.600          -32.6 % *
diffpair         B2                   35.272    55.745          -36.7 % *
diffpair         E1                   60.273    80.367          -25.0 % *
diffpair         E2                   58.799    76.718          -23.4 % *
diffpair         VSS                  52.144    39.942          +30.5 % *
steering_quad    X1                   69.870    83.536          -16.4 % *
steering_quad    X2                   70.560    83.252          -15.2 % *
steering_quad    OUT1                 34.406    43.644          -21.2 % *
steering_quad    OUT2                 34.196    43.575          -21.5 % *
steering_quad    VDD                  119.758   144.205         -17.0 % *
steering_quad    BO_base              29.852    42.786          -30.2 % *
steering_quad    BD_base              36.217    59.285          -38.9 % *
steering_quad    BO_f0                24.597    37.752          -34.8 % *
steering_quad    BD_f0                24.418    37.725          -35.3 % *
steering_quad    BO_f1                29.116    41.863          -30.4 % *
steering_quad    BD_f1                28.648    41.141          -30.4 % *
steering_quad    BO_f2                47.113    72.886          -35.4 % *
steering_quad    BD_f2                39.321    54.233          -27.5 % *
steering_quad    BO_f3                61.492    82.558          -25.5 % *
steering_quad    BD_f3                61.871    81.862          -24.4 % *
steering_quad    VSS                  142.851   114.081         +25.2 % *
steering_switch  S0                   3.738     4.965           -24.7 % *
steering_switch  S1                   5.055     6.809           -25.8 % *
steering_switch  S2                   7.632     10.468          -27.1 % *
steering_switch  S3                   12.744    17.783          -28.3 % *
steering_switch  VBH                  27.428    42.061          -34.8 % *
steering_switch  VBL                  26.207    38.575          -32.1 % *
steering_switch  BO_base              0.899     1.240           -27.5 % *
steering_switch  BD_base              0.663     0.944           -29.7 % *
steering_switch  BO_f0                1.431     2.004           -28.6 % *
steering_switch  BD_f0                1.422     2.165           -34.3 % *
steering_switch  BO_f1                1.873     2.620           -28.5 % *
steering_switch  BD_f1                1.707     2.478           -31.1 % *
steering_switch  BO_f2                3.590     5.055           -29.0 % *
steering_switch  BD_f2                3.296     4.803           -31.4 % *
steering_switch  BO_f3                7.010     9.909           -29.3 % *
steering_switch  BD_f3                6.474     9.446           -31.5 % *
steering_switch  VDD                  34.168    53.213          -35.8 % *
steering_switch  VSS                  8.822     10.539          -16.3 % *
steering_switch  sb0 (own net_8)      3.011     4.121           -26.9 % *
steering_switch  sb1 (own net_12)     4.194     5.846           -28.3 % *
steering_switch  sb2 (own net_16)     6.526     9.289           -29.7 % *
steering_switch  sb3 (own net_20)     11.106    16.152          -31.2 % *
resistor_pair    A1                   31.106    40.861          -23.9 % *
resistor_pair    A2                   26.725    36.145          -26.1 % *
resistor_pair    B1                   26.219    35.599          -26.3 % *
resistor_pair    B2                   30.693    40.383          -24.0 % *
resistor_pair    VSS                  45.969    43.519          +5.6 %
resistor_pair    14 pieces ``net_*``  absent    0.383 to 0.438  only Magic
tail_mirror      REF                  452.394   798.558         -43.3 % *
tail_mirror      OUT                  243.217   314.350         -22.6 % *
tail_mirror      VSS                  480.823   843.288         -43.0 % *
cap_array        T1                   52.474    41.645          +26.0 % *
cap_array        B1                   67.312    50.177          +34.2 % *
cap_array        T2                   52.481    41.652          +26.0 % *
cap_array        B2                   65.276    47.516          +37.4 % *
cap_array        VSS                  100.297   111.757         -10.3 % *
===============  ===================  ========  ==============  ==========

Most differences come from the capacitance models of klayout-pex (2.5D) and
Magic. klayout-pex puts the coupling between neighbouring conductors at one
half to two thirds of Magic's value (E1 to E2 of the pair 30.8 fF against
49.3 fF, OUT2 to X2 of the steering array 8.6 fF against 14.8 fF) and as
much or more to the substrate (E1 to VSS 10.3 fF against 7.5 fF), so the
signal nets are 15 % to 43 % lower in the own netlist, and VSS, which holds
the substrate, is higher in the pair and the steering array and lower in the
steering switch. In the tail mirror nearly all of the difference is the
coupling between REF and VSS (345 fF against 664 fF). The conductors that
carry it were not found, because the netlists give no layer for a capacitor,
and which model is nearer the silicon was not checked.

In the capacitor array the top plates couple 31.5 fF to the bottom plates of
their group in the own netlist, against 15.0 fF in Magic's. The own
extraction subtracts klayout-pex's plate capacitance of each cap_cmim by
area, and the 16.5 fF more is close to the perimeter term of the kit's model
for 8 units (8 x 2.08 fF), so the plate edges are probably counted again
beside that term. This was not checked further. The top plates couple 17.8
fF to VSS against 25.1 fF, the model difference again, which makes VSS of
the array 10.3 % lower. Magic's netlist of the resistor pair holds 14
unconnected pieces, as many as it has rppd devices, which signoff ties to
ground through 1e15 ohm. What they are in the layout was not checked.

1.2.2 Resistance
^^^^^^^^^^^^^^^^

Magic gives the wiring of an npn13G2 terminal no resistance, and in its
netlists every such terminal lies on the pin node of its net. Magic's
netlists of the redrawn diffpair and steering_quad hold 5 to 8 wire
resistors on each of E1, E2, X1, X2 and VDD, but these join only pieces
that carry capacitors, so every device terminal is 0 ohm from its pin there. The own equal figures
are 0.37 ohm on E1 and E2, 1.95 ohm and 1.97 ohm on C1 and C2, 11.1 ohm on
B1 and B2, 0.45 ohm on X1 and X2, 2.21 ohm on OUT1 and OUT2, 1.13 ohm on VDD
and 8.2 ohm to 28.4 ohm on the ten base lines of the steering array. The
nets with wire resistors in Magic's netlists are given in ohm in the
following table, with the number of device terminals in the own netlist and
in Magic's.

===============  =======  =========  ===========  =============  ==========  =========  ===========  ==========
cell             net      terminals  largest own  largest Magic  difference  equal own  equal Magic  difference
===============  =======  =========  ===========  =============  ==========  =========  ===========  ==========
diffpair         E1       8/8        2.888        0              inf *       0.3705     0            inf *
diffpair         E2       8/8        2.888        0              inf *       0.3707     0            inf *
steering_quad    X1       34/34      4.239        0              inf *       0.4465     0            inf *
steering_quad    X2       34/34      4.239        0              inf *       0.4465     0            inf *
steering_quad    VDD      34/34      14           0              inf *       1.127      0            inf *
steering_switch  S0       4/4        29.77        25.1           +18.6 % *   7.572      6.531        +15.9 % *
steering_switch  S1       6/6        29.77        25.1           +18.6 % *   5.685      5.106        +11.3 % *
steering_switch  S2       10/10      29.76        25.1           +18.6 % *   4.62       4.541        +1.7 %
steering_switch  S3       18/18      29.77        25.1           +18.6 % *   4.936      5.333        -7.5 %
steering_switch  VBH      32/32      19.57        20.57          -4.9 %      2.869      3.008        -4.6 %
steering_switch  VBL      32/32      20.87        21.6           -3.4 %      3.297      3.423        -3.7 %
steering_switch  BO_base  2/2        10.97        11.61          -5.5 %      10.97      11.61        -5.5 %
steering_switch  BD_base  2/2        10.55        10.88          -3.1 %      10.55      10.88        -3.1 %
steering_switch  BO_f0    2/2        11.2         11.84          -5.4 %      5.436      5.742        -5.3 %
steering_switch  BD_f0    2/2        10.87        11.28          -3.7 %      5.411      5.674        -4.6 %
steering_switch  BO_f1    4/4        11.88        12.52          -5.1 %      5.606      5.966        -6.0 %
steering_switch  BD_f1    4/4        11.39        11.8           -3.5 %      5.8        6.06         -4.3 %
steering_switch  BO_f2    8/8        13.17        13.9           -5.2 %      3.332      3.588        -7.1 %
steering_switch  BD_f2    8/8        12.33        12.83          -3.9 %      3.692      3.922        -5.9 %
steering_switch  BO_f3    16/16      15.76        16.64          -5.3 %      2.756      3.001        -8.2 %
steering_switch  BD_f3    16/16      14.23        14.89          -4.4 %      3.459      3.711        -6.8 %
steering_switch  VDD      72/72      15.27        10.98          +39.1 % *   0.01202    1.664        -99.3 % *
steering_switch  VSS      12/12      23.69        2038           -98.8 % *   2.357      59.79        -96.1 % *
resistor_pair    A1       6/6        0.7219       3.075          -76.5 % *   0.1361     0.5593       -75.7 % *
resistor_pair    A2       6/6        0.6407       2.994          -78.6 % *   0.1226     0.5457       -77.5 % *
resistor_pair    B1       6/6        0.6407       2.91           -78.0 % *   0.1226     0.5412       -77.4 % *
resistor_pair    B2       6/6        0.7219       2.991          -75.9 % *   0.1361     0.5547       -75.5 % *
resistor_pair    VSS      12/18      0            15.45          -100.0 % *  0          0.8661       -100.0 % *
tail_mirror      REF      128/128    24.34        24.96          -2.5 %      3.407      4.686        -27.3 % *
tail_mirror      OUT      120/120    8.597        9.278          -7.3 %      0.9915     1.126        -11.9 % *
tail_mirror      VSS      248/328    1.391        7.766          -82.1 % *   0.0259     0.1329       -80.5 % *
cap_array        T1       8/8        0.7891       0.877          -10.0 % *   0.3453     0.3709       -6.9 %
cap_array        B1       8/8        1.786        2.276          -21.5 % *   0.556      0.7369       -24.6 % *
cap_array        T2       8/8        0.7244       0.8127         -10.9 % *   0.3772     0.403        -6.4 %
cap_array        B2       8/8        1.272        1.762          -27.8 % *   0.813      0.9935       -18.2 % *
===============  =======  =========  ===========  =============  ==========  =========  ===========  ==========

The own extraction ties every bulk terminal (substrate and wells) to the pin
node of its net with no resistance, while Magic places it under the device
and extracts the path to the taps, at 3 kohm per square through the
substrate. This sets every VSS row and the equal VDD figure of the steering
switch, whose 68 PMOS bulks are 1.7 ohm from VDD in Magic's netlist. Magic's
netlists also keep the shorted dummies, which the deck leaves out, so VSS
has 6 and 80 terminals more in the resistor pair and the tail mirror.

The own ports of an rppd are the Metal1 over its head contacts, because the
own netlist uses postsim=0 and the kit's model then carries the heads and
their contacts. Magic's netlist uses postsim=1 and extracts the contacts,
which adds 2.3 ohm to 2.4 ohm to its largest A1 to B2 figures. The own ports
of a cap_cmim are whole plates, while Magic joins each plate at its centre.
Along a row of four units the own path crosses only the 1.8 um gaps between
plates (0.011 ohm a unit on Metal5), and Magic's path steps 0.092 ohm from
centre to centre. This gives most of the T1 to B2 differences.

The own extraction gives each via array one port, so the metal under an
array is one node. In the tail mirror the 0.6 um Metal2 gate track of each
row lies under the Via1 array of every unit that it feeds, so it counts 0.18
ohm from unit to unit, against 1.26 ohm in Magic's netlist and 1.47 ohm by
squares, and the equal REF and OUT figures are low. A check extraction with
one port for every cut on REF and OUT (negative mesh elements under 20 % of
a node's conductance left out) gives 4.18 ohm and 1.03 ohm equal, against
Magic's 4.69 ohm and 1.13 ohm. On the capacitor array it raises the largest
B1 and B2 figures by 0.08 ohm to 0.09 ohm.

In the steering switch each own gate port lies on its own poly, 4.5 ohm to
4.9 ohm of poly from the gate contact, which is about the 4.3 ohm to 4.7 ohm
by which the largest S0 to S3 figures are higher. Magic places the gates of
all pass devices of a finger on one node (12.7 ohm from S0, against 20.2 ohm
for each own pass gate), which makes the own equal figures of S0 and S1
higher. The largest VDD figure is that of the inverter PMOS sources (15.3
ohm against 11.0 ohm), while the NMOS sources on VSS agree within 4 %. The
kit's Magic technology file gives the well and the diffusions no sheet
resistance, and Magic's path to these sources passes the node of the PMOS
bulks, so Magic probably carries part of the current through the ntap and
the well at no resistance.

Not explained are the 11 % left on the equal REF figure after the check,
about 0.1 ohm of the largest B1 and B2 figures, and the VDD figure, which
was not confirmed layer by layer because Magic's netlist gives no layer for
a resistor.

1.2.3 Testbenches
^^^^^^^^^^^^^^^^^

Every bench of signoff/primitives.toml was run at tt on both netlists with
``signoff sim CONFIG BENCH --corner tt --samples 0 --out DIR``. CONFIG was a
copy of signoff/primitives.toml whose ``extracted`` key names the own
netlists compared above, or the copy without the key, with which signoff
extracts the layout with Magic. diffpair_offset and tail_mirror_match need
the statistical models, so they were run with ``--samples 30`` (seeds 1 to
30), as their rows are. The rows of diffpair and steering_quad are from the
rerun on the redrawn layouts (section 1.2), with ``signoff sim CONFIG
diffpair_split diffpair_emitter_wiring steering_quad_fraction
steering_quad_outputs --corner tt --samples 0 -j 2`` and ``-D CELL=none``
for the other five cells, in 4 s on the own netlists and 11 s on Magic's.
diffpair_offset was not rerun, because signoff sim refuses its deck without
samples, so its rows are those of the earlier pair layout. Every figure that
the benches printed is given in the following table.

===============================================  ===========  ===========  ===============
figure                                           own          Magic        difference
===============================================  ===========  ===========  ===============
diffpair_offset.offset_mv, lowest sample         -2.057       -3.616       -43.1 % *
diffpair_offset.offset_mv, highest sample        4.464        4.729        -5.6 %
diffpair_offset.offset_mv, sigma                 1.74         1.95         -10.7 % *
diffpair_offset.offset_mv, mean - 3 sigma        -4.473       -5.812       -23.0 % *
diffpair_offset.offset_mv, mean + 3 sigma        5.952        5.864        +1.5 %
diffpair_split.split_pct                         0.00038276   1.2737e-12   over 10,000 % *
diffpair_split.split_abs_pct                     0.00038276   1.2737e-12   over 10,000 % *
diffpair_emitter_wiring.wiring_e1_ohm            0.37039      0            n/a
diffpair_emitter_wiring.wiring_e2_ohm            0.37054      0            n/a
diffpair_emitter_wiring.wiring_max_ohm           0.37054      0            n/a
diffpair_emitter_wiring.wiring_diff_pct          0.039241     0            n/a
steering_quad_fraction.frac_err_pct_c0           -0.22536     -0.50097     -55.0 % *
steering_quad_fraction.frac_err_pct_c1           0.16806      -0.47123     -135.7 % *
steering_quad_fraction.frac_err_pct_c2           -0.75655     -0.43945     +72.2 % *
steering_quad_fraction.frac_err_pct_c3           -0.39532     -0.40684     -2.8 %
steering_quad_fraction.frac_err_pct_c4           -0.42411     -0.37378     +13.5 % *
steering_quad_fraction.frac_err_pct_c5           -0.20261     -0.34046     -40.5 % *
steering_quad_fraction.frac_err_pct_c6           -0.62314     -0.30696     +103.0 % *
steering_quad_fraction.frac_err_pct_c7           -0.39961     -0.27333     +46.2 % *
steering_quad_fraction.frac_err_pct_c8           -0.25513     -0.23959     +6.5 %
steering_quad_fraction.frac_err_pct_c9           -0.10232     -0.20576     -50.3 % *
steering_quad_fraction.frac_err_pct_c10          -0.33853     -0.17185     +97.0 % *
steering_quad_fraction.frac_err_pct_c11          -0.18574     -0.13788     +34.7 % *
steering_quad_fraction.frac_err_pct_c12          -0.20013     -0.10385     +92.7 % *
steering_quad_fraction.frac_err_pct_c13          -0.070425    -0.06976     +1.0 %
steering_quad_fraction.frac_err_pct_c14          -0.1354      -0.035616    +280.2 % *
steering_quad_fraction.frac_err_pct_c15          -0.0014538   -0.0014205   +2.3 %
steering_quad_fraction.frac_err_max_pct          0.75655      0.50097      +51.0 % *
steering_quad_outputs.out1_cap_ff                34.406       43.644       -21.2 % *
steering_quad_outputs.out2_cap_ff                34.196       43.575       -21.5 % *
steering_quad_outputs.out_cap_max_ff             34.406       43.644       -21.2 % *
steering_quad_outputs.out_cap_diff_ff            0.21         0.06931      +203.0 % *
steering_switch_levels.level_err_max_mv          6.5279       6.5489       -0.3 %
steering_switch_levels.level_complement_min_mv   301          301          +0.0 %
steering_switch_levels.level_spread_mv           0.28145      0.29514      -4.6 %
cap_array_value.cap_1_pf                         2.0758       2.0592       +0.8 %
cap_array_value.cap_2_pf                         2.0757       2.059        +0.8 %
cap_array_value.cap_min_pf                       2.0757       2.059        +0.8 %
cap_array_value.cap_max_pf                       2.0758       2.0592       +0.8 %
cap_array_value.cap_diff_pct                     0.0070738    0.0097299    -27.3 % *
cap_array_value.cap_diff_abs_pct                 0.0070738    0.0097299    -27.3 % *
cap_array_value.shunt_1_ff                       20.962       26.644       -21.3 % *
cap_array_value.shunt_2_ff                       20.941       26.635       -21.4 % *
cap_array_value.shunt_max_ff                     20.962       26.644       -21.3 % *
cap_array_value.shunt_diff_ff                    0.021        0.0089843    +133.7 % *
resistor_pair_value.ra_ohm                       13.931       14.277       -2.4 %
resistor_pair_value.rb_ohm                       13.931       14.268       -2.4 %
resistor_pair_value.ratio                        1            1.0006       -0.1 %
resistor_pair_value.ratio_err_pct                -1.1807e-08  0.064222     -100.0 % *
tail_mirror_output.vgate_v                       1.0529       1.0528       +0.0 %
tail_mirror_output.ratio_equal_vds               29.995       29.982       +0.0 %
tail_mirror_output.err_050_pct                   -2.4899      -2.5337      -1.7 %
tail_mirror_output.err_060_pct                   -1.7468      -1.7883      -2.3 %
tail_mirror_output.err_080_pct                   -0.82551     -0.86604     -4.7 %
tail_mirror_output.err_max_abs_pct               2.4899       2.5337       -1.7 %
tail_mirror_match.ratio_err_pct, lowest sample   -0.340       -0.732       -53.5 % *
tail_mirror_match.ratio_err_pct, highest sample  1.014        0.855        +18.6 % *
tail_mirror_match.ratio_err_pct, sigma           0.319        0.345        -7.6 %
tail_mirror_match.ratio_err_pct, mean - 3 sigma  -0.822       -1.046       -21.4 % *
tail_mirror_match.ratio_err_pct, mean + 3 sigma  1.093        1.027        +6.4 %
===============================================  ===========  ===========  ===============

The sample figures of diffpair_offset and tail_mirror_match differ because
the same seed draws other area factors in netlists of 16 and 124 devices
(own) and 20 and 144 devices (Magic, with the dummies). The sigmas agree
within 11 %. On the earlier pair layout about 0.4 mV of the 0.71 mV between
the offset means was the own emitter wiring (4.80 ohm and 4.68 ohm equal on
E1 and E2). The ratio means differ by 0.14 %, while tail_mirror_output
gives both netlists the same ratio within 0.05 %.

The own netlist alone has wiring between the npn13G2 terminals and their
pins. On Magic's netlist every emitter lies on the pin node itself, so
diffpair_emitter_wiring gives 0 ohm there. The first run of the bench
stopped without a value on that netlist, because it probed such an emitter
as a node inside the subcircuit. It now counts an emitter on the pin node
as no drop, and the figures of Magic's netlist are from a rerun of the
bench alone on 2026-12-20 (tests/test_bench_scripts.py holds that case).
On the own netlist E2
is 0.15 mohm above E1, which at 3 mA a side and about 25 ohm of emitter
resistance (14 ohm, wiring, re and the model's emitter resistance) gives a
split of +0.0003 %, about the +0.0004 % of diffpair_split (limit 0.5 %).
Magic's netlist gives the model alone in steering_quad_fraction, an error
that falls smoothly from -0.50 % at code 0 to zero at code 15 (section
4.2), while the own wiring moves it from code to code between -0.76 % at
code 2 and +0.17 % at code 1, 1.24 % inside the 2.0 % limit. The X wiring
sets this pattern (section 4.2). steering_quad_outputs reads the
capacitors of OUT1 and OUT2 from the netlist, so its figures are the totals
of section 1.2.1, and out_cap_diff_ff is the difference between them.

In the capacitor array cap_diff_pct comes from the wire resistance at 1 GHz,
which lowers the capacitance to C / (1 + (2 pi f R C)^2). The own equal
figures of the top and bottom plates add up to 0.90 ohm and 1.19 ohm for the
two groups, and Magic's to 1.11 ohm and 1.40 ohm, which gives +0.010 % and
+0.012 % before the -0.001 % of the plate couplings. Both sums lie about
0.002 % above the bench, which was not traced. The shunts are 21 % lower on
the own netlist because its top plates couple 17.8 fF to VSS against 25.1
fF, and shunt_diff_ff is the T1 to T2 difference of that coupling (0.021 fF
and 0.010 fF). ratio_err_pct of the resistor pair is the A to B wiring
difference, 0.009 ohm in Magic's netlist (1.105 ohm against 1.096 ohm equal)
and none in the own one.

1.3 Current density
~~~~~~~~~~~~~~~~~~~

Every DC path of a cell is held to the maximum current densities of the
*SG13G2 Process Specification*, section 2.15 (11 years at 105 C), which are
given in the following table. The specification gives the Metal1 figure for
lines wider than 0.36 um and the Metal2 to Metal5 figure for lines wider than
0.3 um. The library applies every per-width figure at every width, which is
the conservative reading for narrower lines. The limits are kept in
sg13rf/density.py, which the generators and the check share.

=================  ================
layer              limit
=================  ================
Metal1             1 mA/um
Metal2 to Metal5   2 mA/um
TopMetal1          15 mA/um
TopMetal2          16 mA/um
Cont               0.3 mA per cut
Via1 to Via4       0.4 mA per cut
TopVia1            1.4 mA per cut
TopVia2            10 mA per cut
=================  ================

Every generator gives the design current of each pin net through
``design_currents(values)``, computed from keys of its parameter file. The
figure is the DC current in mA that enters or leaves the cell at the pin,
summed over its devices, and a net that carries no DC current is absent.
The design currents of the cells are given in the following table.

===============  =========================  ================  ===================================================
cell             net                        current           from
===============  =========================  ================  ===================================================
guard_ring       none
cap_array        none
resistor_pair    A1, A2, B1, B2             3.0 mA            current_ma, each resistor from its first pin to its second
tail_mirror      REF                        0.2 mA            reference_current_ma
tail_mirror      OUT                        6.0 mA            ratio x reference_current_ma
tail_mirror      VSS                        6.2 mA            REF and OUT together
steering_switch  BO_base, BD_base           7.04 uA           weight x 2 units x unit_base_current_ua
steering_switch  BO_f0 to BD_f3             7.04 to 56.3 uA   2 pass devices x weight x 2 units x unit_base_current_ua
steering_switch  VBH, VBL                   112.6 uA          the sum over the pass devices on the level
diffpair         E1, E2, C1, C2             3.0 mA            tail_ma / 2
diffpair         B1, B2                     0.03 mA           tail_ma / 2 at a beta of 100
steering_quad    X1, X2, VDD                6.0 mA            every unit on, 2 x 17 x side_ma / 17
steering_quad    OUT1, OUT2                 3.0 mA            side_ma, every output unit on
steering_quad    BO_name, BD_name           3.5 to 28 uA      2 x weight x side_ma / 17 at a beta of 100
===============  =========================  ================  ===================================================

The base current of one unit device of the steering array is
unit_base_current_ua = 1.76 uA (3 mA / 17 at a beta of 100), and a line of
weight w drives w unit devices on each side of the array. Every pass device
is given the full load of its line, as if it were on, although only one of
the two on a line of a steered finger conducts, and a net carries the sum
over its pass devices. The inverters are static CMOS, so VDD and VSS carry
no DC current. The X and supply currents of the steering array count every
unit as on, which bounds every code (the supply carries 5.3 mA at code 0).

``python -m sg13rf.checks.current CELL ...`` checks the design currents of
built cells against the limits, and ``make check-current`` runs it on every
cell, two at a time (``--jobs``). It reads designs/CELL.toml through the
generator's schema and build/gds/CELL.gds (``--designs`` and ``--build``
name other folders) and writes its files to build/current/CELL. It takes
its steps in the following order.

1. The nets, the devices and the place where each terminal meets its net are
   found as in the own extraction (section 1.1, steps 1 to 3), with the
   kit's deck run on a labelled copy of the layout. A cell whose design
   currents are all zero is only read.
2. The design current of a pin net divides over the terminals on that net
   by device size: Nx for the npn13G2 collector, base and emitter, W for the
   MOS source and drain, and w / l for the rppd heads. A device whose current
   terminals lie on one net carries nothing, and so does an npn13G2 whose
   base is on its emitter's net and a MOS whose gate is on its body's net.
   The deck names source and drain by geometry, so the body's net stands
   for the source's. A device passes the current of one end on at the
   other. On a net without a pin that current divides over the net's other
   terminals, and a pin net that receives it must have a design current.
   A design current on a net that is no pin, or on a net without a terminal
   that carries current, stops the check.
3. Every metal polygon of a net is cut into a rectilinear mesh at its
   corners and at the edges of every pin, via array and terminal place, with
   no cell longer than 1 um. Each cell is a node, joined to its neighbours
   by the sheet resistance of the interconnect file (section 1.1), and
   every cut joins the cells under its centre on its two metals with its own
   resistance. A terminal's current leaves the Metal1 over its contacts,
   spread by area (for a MOS, over the span of its contacts on the
   diffusion). A pin net's current enters at its pin shapes, which are one
   node. The network is solved with scipy's sparse solver. A part of the
   wiring that takes current and that no pin reaches stops the check.
4. On every mesh line across the flow, each run of neighbouring cell faces
   that carry current in one direction is one width, and its density is
   their current over their length. A straight wire thus gives its current
   over its width whatever its mesh, and a sliver along a wire adds to the
   wire's width instead of forming a narrow path of its own. Cuts of one
   layer closer than 0.5 um form one array, as in the own extraction, and
   its figure is its current over its number of cuts. The contacts of a MOS
   source or drain share its current equally, and terminals on one
   diffusion share its contacts. The npn13G2 and rppd PCells draw bar
   contacts, which belong to the device and are not counted.
5. A figure over its limit fails the cell, with a margin of 1e-6 of the
   limit for rounding. For every cell the check prints the current of each
   net and its worst density as a fraction of its limit, with the layer and
   place, then a line for every net and layer over a limit (see below), and
   a last line with the worst fraction of the cell. A missing or garbled
   layout or parameter file, a generator without design_currents and any
   step that cannot finish fail the cell. The command returns non-zero when
   any cell fails.

A failure is printed as in the following line, with the count of further
places of the net on the layer that are over the limit. The line is from a
run of 2026-12-20 on the earlier pair layout, whose generator had no
design currents yet, so the run set 3 mA on each of C1, C2, E1 and E2 and
0.03 mA on B1 and B2.

::

    current: diffpair net E2 Metal3 at (13.70, 0.36): 1.53 mA in 0.50 um is 3.05 mA/um, limit 2.00 mA/um (and 1 more on Metal3)

The array figure is a mean, so in a long row of cuts the cuts nearest the
feed carry more than it. A run that crosses a plate much wider than the
spread of its current averages over the whole plate. In the primitives the
worst figures lie on tracks, straps and device columns, not at such places.
A net's current divides over every device on it, so where only some of
them conduct at a time, as in the steering array, the wiring next to each
device carries less than it does at a code, while the buses and pins carry
the whole current. The design currents of the steering switch make up for
this by giving every pass device the full load of its line.

The generators hold every DC wire and cut array to its current when they
build, and stop with the parameter keys to change when a fixed parameter
cannot carry it. A part in series with a pin is held to its whole current,
and the tail mirror's VSS straps, which share the source current, to an
even share. The drawn network is then left to the check. The parts that
each generator holds are given in the following table.

===============  ==================================================  ===========================  =============================================
cell             part                                                current                      keys named
===============  ==================================================  ===========================  =============================================
resistor_pair    head pads (Metal1), risers (Metal2), their Via1     the segment's share          segment_width_um, pad_length_um,
                 and Via2 arrays                                                                  track_width_um
resistor_pair    tracks (Metal3 and Metal4) and their Via3 array     current_ma                   track_width_um
tail_mirror      device columns (Metal1), their contacts and Via1    two fingers                  reference_current_ma, ref_units,
                 landings                                                                         unit_fingers, bus_width_um, track_width_um
tail_mirror      OUT and REF tracks (Metal2), their Via2 arrays      the units of the row         bus_width_um, track_width_um,
                                                                                                  out_strap_width_um, strap_width_um
tail_mirror      VSS track between two straps (Metal2)               one unit                     finger_width_um, bus_width_um, track_width_um
tail_mirror      OUT and REF straps (Metal3)                         OUT, REF                     out_strap_width_um, strap_width_um
tail_mirror      VSS straps (Metal3) and their Via3 arrays           an even share of VSS         strap_width_um, finger_width_um
tail_mirror      VSS bar of the pin (Metal4)                         half of VSS                  finger_width_um
steering_switch  pass device columns, their contacts and Via1        a finger's share             unit_base_current_ua
steering_switch  line and level tracks (Metal2), their Via2 arrays   the line, the row's level    track_width_um, strap_width_um
steering_switch  VBH and VBL straps (Metal3)                         VBH, VBL                     strap_width_um
diffpair         collector tracks (Metal3) and their Via3 joints     a row's share of a side      tail_ma
diffpair         collector straps (Metal4)                           half a side                  tail_ma
steering_quad    output and supply tracks (Metal3), Via3 joints      the fuller side of a row     side_ma, x_bus_width_um
steering_quad    X and output straps (Metal4)                        half the net                 side_ma, line_width_um
steering_quad    supply stacks and straps (TopMetal1)                the fuller side of a row     supply_strap_um
===============  ==================================================  ===========================  =============================================

The worst density of each net that carries more than 0.1 mA, as a
fraction of its limit, is given in the following table, from the
``make check-current`` step of ``make test`` in CI on two cores on
2026-12-20 (all seven cells in 37 s with two jobs, most of it the kit's
deck). The base lines of the pair, the steering array and the switch carry
at most 0.11 mA and stay under 0.08 of a limit. No cell is over a limit.

===============  ========  ========  =========  ====================
cell             net       current   worst      layer
===============  ========  ========  =========  ====================
guard_ring       none                0.000
cap_array        none                0.000
diffpair         E1, E2    3.0 mA    0.132      Metal1 (PCell emitter)
diffpair         C1, C2    3.0 mA    0.625      Via3 (track to strap)
resistor_pair    A1, A2    3.0 mA    0.253      Metal4 (track)
resistor_pair    B1, B2    3.0 mA    0.248      Metal4 (track)
steering_quad    X1, X2    6.0 mA    0.600      Metal4 (X strap)
steering_quad    OUT1, 2   3.0 mA    0.795      Metal3 (output track)
steering_quad    VDD       6.0 mA    0.693      Metal3 (supply track)
tail_mirror      OUT       6.0 mA    0.800      Metal3 (OUT strap)
tail_mirror      REF       0.2 mA    0.364      Metal1 (drain column)
tail_mirror      VSS       6.2 mA    0.195      Metal3 (VSS strap)
steering_switch  VBH, VBL  112.6 uA  0.070      Metal2
===============  ========  ========  =========  ====================

The worst fraction of each cell is therefore 0 for guard_ring and
cap_array, 0.625 for diffpair, 0.253 for resistor_pair, 0.795 for
steering_quad, 0.800 for tail_mirror and 0.070 for steering_switch. The
tail mirror's OUT strap was widened from 3.0 um to 3.75 um for this, which
left the cell's outline unchanged, and the steering array's supply tracks
are sized for the dump units of the fuller half of a row, because the two
end straps share a row's current unevenly. On the earlier layouts the
check gave 1.000 for the mirror's OUT strap, 1.91 for the pair (Via3 at
0.76 mA a cut, Metal4 straps at 3.75 mA/um) and 2.50 for the steering
array (its 0.8 um VDD strap at 5.0 mA/um), with the pair's and array's
currents set in the run, because their generators had none yet.
The same cells solved with mesh cells of 0.5 um and of 2 um (``evaluate``
of sg13rf/checks/current.py, same date) moved the worst figures by at most
0.7 % and 1.3 %, both in resistor_pair.

The fault thin_collector_tracks of signoff/primitives/diffpair.toml
(tests/faults/thin_collector_tracks.patch) makes the pair's generator draw
its collector tracks 0.3 um wide whatever the tail current, and signoff
requires that ``make check-current`` then fails the pair on a collector
net. A run of the patched generator on 2026-12-20 gave 2.50 mA/um on the
Metal3 tracks and 0.50 mA a cut on their Via3 joints, 1.25 times the
limits.

tests/test_current.py runs the check on a layout of rppd devices written by
tests/cases/current/make_cases.py, with the deck run once for all of its
nets. It holds a straight wire on each of Metal1 to TopMetal2 at 0.995 and
1.005 of its limit, a 2 x 2 Via2 array at exactly its limit and the same
array one cut short, two Metal3 nets of unequal current in both orders, a
net without a pin fed through a resistor, and a missing or garbled layout
and parameter file. The hand check is a 1 um Metal2 wire fed with 2 mA at
its middle pin and drawn equally at both ends, whose worst density must
come out 1.00 mA/um within 1 %, half of what the whole 2 mA would give.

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

No rule ties the keys of designs/guard_ring.toml together. Each key is
checked on its own range when the file is read: the region at least 1 um in
each direction and the ring 0.3 um to 5 um wide.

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

The emitters carry the largest current and their wiring adds to the
degeneration, so they are taken up and out on the widest metal. Over each
device the PCell's Metal2 emitter plate is covered by Metal3 and Metal4
pads, joined by 24 Via2 and 24 Via3 cuts (Nx = 2). Each row carries two
Metal5 straps 2.855 um high along its whole length, E1 above the plates and
E2 below them, and the Metal4 pad of each device reaches up or down to the
strap of its side and lands on it with 48 Via4 cuts. Two TopMetal1 feeds
8 um wide run down the centre of the array, E1 left of the centre and E2
right of it, 1.64 um apart, and each joins the strap of its side in every
row with 18 TopVia1 cuts. The E1 and E2 pins sit on the feeds halfway down
the array. Every row has the same strap order, so the array turned by
180 degrees about its centre maps side 1 onto side 2, wiring included.

The collectors and bases reach Metal3 tracks above and below the plates
through Via1 and a Metal2 riser. The second row swaps the order of the
tracks of the two sides, so both sides see the same wiring. The collector
tracks are fed from two Metal4 straps in the gap between the two middle
columns, which hold the C1 and C2 pins halfway down the array, and the
base tracks from Metal4 straps over the dummy columns at both ends, with
the B1 and B2 pins at the left end. A guard ring of 0.8 um encloses the
array 0.6 um outside the device rings, and the dummies are tied to it on
Metal2.

Every DC wire and via array is sized from the tail current tail_ma with a
margin of 1.25 against the limits of section 1.3. Each side carries half
the tail, and each row's collector track carries the row's share of a side,
half of it on each side of its strap. The base current is taken at a beta
of 100. With the 6 mA tail the collector tracks are 0.77 um and the
collector straps 1.6 um wide, and each track meets its strap with 6 Via3
cuts. The generator stops with the keys involved when the tracks do not
fit in the row pitch or the straps in the centre gap.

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
tail_ma          6.0      tail current in mA, half of it a side
feed_width_um    8.0      width of each TopMetal1 emitter feed
===============  =======  ==================================================

The rules that tie the keys together are listed in the following table. The
generator refuses a file that breaks one and names its keys. The row pitch
(6.21 um) and the column pitch (5.80 um at Nx = 1, 7.65 um at Nx = 2) come
from the npn13G2 PCell, as read by ``hbt.load`` on 2026-12-20.

====  ===================================================  ======================
rule  condition                                            limit at Nx = 2
====  ===================================================  ======================
1     2 x units_per_side / rows is a multiple of 4, so     8 devices a row as
      that every row holds whole ABBA groups               shipped
2     the two collector straps for tail_ma fit in the      1.6 um a strap, tail_ma
      gap between the two middle columns                   at most 10.2 mA
3     the collector and base tracks for tail_ma fit in     tail_ma at most 7.6 mA
      the row pitch with the pads and 0.25 um spaces       (0.77 um collector
                                                           tracks as shipped)
====  ===================================================  ======================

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

3.4.3 Emitter wiring
^^^^^^^^^^^^^^^^^^^^

The wiring from the E1 and E2 pins to the emitters lies between the
degeneration resistor and the devices, so it adds to Re. In the VGA the
halved_degeneration fault halves only the resistor and leaves the wiring,
and the fault moves the compression point far enough to fail the p1db row
only while the wiring is small (finding R13). The wiring is therefore held
to at most 1.0 ohm per side at every corner, and the two sides to within
1 % of each other, which is 0.5 % of split at most (section 3.4.2).

benches/diffpair_emitter_wiring.py is a command bench. It finds the emitter
node of every npn13G2 in the extracted netlist, biases the pair as
diffpair_split.sp does, and takes the wiring of a side as the mean drop from
its emitter nodes to its pin over the side current. This is the resistance
that adds to the degeneration when every device carries its share. It
prints wiring_e1_ohm, wiring_e2_ohm, their larger value wiring_max_ohm and
their difference wiring_diff_pct in percent of the larger.

The hand value at the typical corner is built up from the drawn cuts, with
9 ohm for each Via1 to Via4 cut, 2.2 ohm for each TopVia1 cut and 88 mohm/sq
for Metal5, as given in the following table.

=======================================  ==================================  =========
part                                     count or size                       ohm
=======================================  ==================================  =========
PCell Via1 on the emitter, each device   16 cuts                             0.56
Via2 and Via3 over the plate, each       24 cuts each                        0.75
Via4 onto the strap, each device         48 cuts                             0.19
Metal4 pad and metal spreading, each     about                               0.09
one device                               sum                                 1.59
8 devices in parallel                                                        0.20
Metal5 strap from the feed               2.855 um high, devices 4 to 27 um   0.06
                                         from the feed
TopVia1 onto the straps                  18 cuts a row, 2 rows               0.06
side                                     sum                                 0.32
=======================================  ==================================  =========

The bench gives 0.300 ohm at tt (``signoff run signoff/primitives.toml``
of 2026-12-20, with the emitter joined over both windows of each device),
6 % under the hand value above, and a solve of the extracted resistor
network with 1 A split evenly among the emitters of a side gives the same
value within 1 %. A count of the drawn cuts and straps that follows
designs/diffpair.toml gives 0.305 ohm, within 1.6 % of the bench
(tests/test_pex_extract.py).

The rows of the pair are listed in the following table. split_pct is
printed for its sign and gets no row.

===================  =======================================  ===================  ===========  =======================
row                  figure                                   statistic            limit        corners
===================  =======================================  ===================  ===========  =======================
pair_offset          diffpair_offset.offset_mv                3 sigma, 30 samples  max 7.0 mV   tt
pair_split           diffpair_split.split_abs_pct             every run            max 0.5 %    tt, slow_hot, fast_cold
pair_emitter_wiring  diffpair_emitter_wiring.wiring_max_ohm   every run            max 1.0 ohm  tt, slow_hot, fast_cold
pair_emitter_match   diffpair_emitter_wiring.wiring_diff_pct  every run            max 1.0 %    tt, slow_hot, fast_cold
===================  =======================================  ===================  ===========  =======================

3.5 Results
~~~~~~~~~~~

The rows measured by ``signoff run signoff/primitives.toml`` of 2026-12-20
on the own extraction are given in the following table.

===================  =========================  ==================  ==========
row                  condition                  measured            limit
===================  =========================  ==================  ==========
pair_offset          tt, 3 sigma of 30 samples  5.60 mV             max 7.0 mV
pair_split           tt                         0.0004 %            max 0.5 %
pair_split           slow_hot                   0.0006 %            max 0.5 %
pair_split           fast_cold                  0.0002 %            max 0.5 %
pair_emitter_wiring  tt                         0.300 ohm           max 1.0 ohm
pair_emitter_wiring  slow_hot                   0.600 ohm           max 1.0 ohm
pair_emitter_wiring  fast_cold                  0.165 ohm           max 1.0 ohm
pair_emitter_match   tt                         0.039 %             max 1.0 %
pair_emitter_match   slow_hot                   0.030 %             max 1.0 %
pair_emitter_match   fast_cold                  0.043 %             max 1.0 %
===================  =========================  ==================  ==========

signoff uses the seeds 1 to 30. The emitter wiring of the earlier layout,
with Metal3 row buses fed from Metal4 straps at the two ends, was 4.80 and
4.68 ohm at tt on the same extraction, and its split was 0.15 % to 0.24 %.
The centre feeds take the wiring down by a factor of 13 and the split by
three orders of magnitude. The slow_hot figure is twice the tt figure
because the Via1 to Via4 cuts move from 9 ohm to 20 ohm at that corner.

The offset rows before the own extraction were run on Magic's netlist,
which has no wire resistance on the npn13G2 terminals. On that netlist
signoff's seeds 1 to 30 gave a 3 sigma offset of 5.86 mV, and ngspice-45
run standalone on it for the 300 seeds 101 to 400 gave a sigma of 1.69 mV
and a 3 sigma offset of 5.07 mV. Over the ten 30-seed blocks of that run
the 3 sigma figure ranged from 3.75 mV to 5.95 mV, so the 30 seeds of
signoff sit near the top of the spread and the hand value of 4.7 mV lies
inside it.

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

Other finger lists, such as those of the VGA's parameter faults, are
arranged by the same rules. A finger of weight 0 has no columns and no
devices, but keeps its pins and base buses. The first finger of odd weight
takes the centre column. The k-th further finger of odd weight places its
odd unit column k columns right of the centre and leaves a hole column at
the mirror position. A hole holds dummies in rows 0 and 1, and its point
mirror holds dummies in rows 2 and 3, so the array stays point-symmetric
and the output and dump devices of every finger still share the array
centroid. On each side such a finger lies k / w column pitches off the
centre for a weight w (one seventh of a pitch for f3 at 7). Without a
finger of odd weight the centre column is a hole in all four rows and
carries the X feeds. A hole dummy is tied to the guard ring by Metal2
running straight up (rows 0 and 1) or down (rows 2 and 3), because the
sideways tie of the end dummies would cross the emitter plates of its row.

Each row carries three Metal3 tracks: the emitter node of its side (X1 or
X2), 2.0 um high over the emitter plates, the output of its side (OUT1 or
OUT2) and the dump collectors (VDD). The supply track sits at the top of
the row, against the next row's base jogs, and the output track halfway
between the X track and the supply track, 0.975 um from each, with the same
order in every row. The output tracks run only over the unit columns.

The X and output tracks are fed from Metal4 straps in the free slot
between the two base lines of a unit column. The X1 strap lies on the
centre column over rows 0 and 1 and the X2 strap on the same column over
rows 2 and 3. The OUT1 strap lies one column left of the centre over
rows 0 and 1 and the OUT2 strap one column right of it over rows 2 and 3,
so side 2 is the point mirror of side 1 in its feeds too. Each pin sits on
its strap halfway between the two rows it joins. The supply tracks end
over the dummy columns in via stacks (Via3, Via4 and TopVia1 through
Metal4 and Metal5 pads 1.26 um high) under 3 um TopMetal1 straps, one at
each end, and these join two TopMetal1 bars of 2.5 um above and below the
guard ring, which hold the VDD pin. No supply strap or bar comes nearer
than 1 um to an output track in the plane.

Each unit column has two Metal4 base lines, one for its output devices and
one for its dump devices. Ten Metal5 buses join the lines of each finger
into the pins BO_name and BD_name. They run only over the X tracks, three
over each X track of rows 0 and 2 and two over rows 1 and 3, so the two
sides see the same buses and none runs over an output track. A guard ring
of 0.8 um encloses the array.

The wires are sized with every unit at its on current, side_ma divided by
the sum of the weights (side_ma / 17), which bounds every code: 6.0 mA
into each X pin and into VDD, and 3.0 mA into each output pin. The margin
is 1.25 against the limits of section 1.3, as in the pair.

The parameters are listed in the following table.

===============  =======  ==================================================
key              default  meaning
===============  =======  ==================================================
nx               1        emitters of each device (Nx of the PCell)
dummies_per_end  1        dummy devices at each end of a row
ring_width_um    0.8      width of the guard ring
ring_gap_um      0.6      space from the device rings to the guard ring
side_ma          3.0      current of one side in mA
x_bus_width_um   2.0      height of the X tracks, at least 2 um
bus_width_um     0.5      width of the Metal5 base buses
line_width_um    0.6      width of the Metal4 base lines
supply_strap_um  3.0      width of the TopMetal1 supply straps
supply_bar_um    2.5      height of the TopMetal1 supply bars
fingers          5 rows   name and weight of each finger, in pin order
===============  =======  ==================================================

The finger list is checked by the same rule in both steering cells. Its
entries hold exactly the keys name and weight and are named base, f0, f1,
... in this order, each once. The weights are whole numbers, from 1 to 16
for base and from 0 to 16 for a steered finger.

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

The rules that tie the keys of designs/steering_quad.toml together are
listed in the following table, for F fingers. The limits at the shipped
values were found by building the cell with one key raised in small steps
on 2026-12-20. The generator refuses a file that breaks a rule and names
its keys.

====  ===================================================  ======================
rule  condition                                            limit as shipped
====  ===================================================  ======================
1     two base lines of line_width_um and the straps       line_width_um at most
      between them fit in the column pitch                 0.80 um
2     the X track of x_bus_width_um clears the base        x_bus_width_um at most
      jogs by 0.25 um                                      2.5 um
3     the output and supply tracks for side_ma fit         side_ma at most
      between the X track and the next row, and the X      4.0 mA
      and output straps carry their halves
4     2F base buses of bus_width_um fit over the X         F at most 6,
      tracks, half over each side                          bus_width_um at most
                                                           0.5 um with 5 fingers
5     the supply stacks under straps of supply_strap_um    supply_strap_um at
      hold enough cuts for the fuller half of a row, and   least 1.64 um
      the straps carry half of the supply current          (TopMetal1 width)
====  ===================================================  ======================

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
2026-12-20 on the own extraction are given in the following table, in
percent.

=====  ==========  ==========  ==========
code   tt          slow_hot    fast_cold
=====  ==========  ==========  ==========
0      -0.23       0.02        -0.45
1      0.17        0.41        -0.10
2      -0.76       -0.65       -0.86
3      -0.40       -0.27       -0.54
6      -0.62       -0.57       -0.68
7      -0.40       -0.34       -0.48
8      -0.26       -0.23       -0.32
14     -0.14       -0.15       -0.13
15     -0.00       -0.01       -0.00
=====  ==========  ==========  ==========

The largest errors are 0.76 %, 0.65 % and 0.86 % at tt, slow_hot and
fast_cold. Part of the error comes from the 90 mV higher collector voltage
of the dump devices. A standalone run of the same bench on the schematic
with the outputs at 3.3 V gave 0.009 % at code 0, so the array itself
divides exactly, and the collector voltage acts through the Early effect
and self-heating of the model. The rest comes from the X wiring, which
gives each unit a slightly different emitter resistance. The bench was run
standalone at tt (tests/benchrun.py, 2026-12-20) on copies of the own
netlist with some wire resistors set to 1 uohm. With the X1 and X2 wires
alone set so, the largest error fell from 0.757 % at code 2 to 0.456 % at
code 0, and the errors fell smoothly with the code as on Magic's netlist.
With every signal and supply wire set so, it was 0.502 %, which is Magic's
figure. From the X1 pin
to the emitters of its side the own extraction gives 0.45 ohm with equal
currents at every emitter, and 2.6 ohm to 4.2 ohm to a single emitter at
tt. The earlier layout, with 0.5 um X tracks fed from straps at the two
ends, gave 5.5 ohm and 6.8 ohm and errors of 1.73 %, 1.76 % and 1.71 %.

4.3 Output capacitance
~~~~~~~~~~~~~~~~~~~~~~

The output nets carry the load of the VGA, so their wiring capacitance
sets part of the output pole (finding R11). The rows hold the larger
wiring capacitance of OUT1 and OUT2 to every other net to at most 60 fF and
the difference between them to at most 2 fF. Device capacitance is in the
npn13G2 model and is not counted.

benches/steering_quad_outputs.py is a command bench that sums the
capacitors of the extracted netlist that join a node of OUT1 or OUT2 to a
node of another net, each times its scale at the corner's wire_corner
(section 1.1), which signoff passes to the command as SIGNOFF_WIRE_CORNER.
The bench stops when that variable is missing or is not a number, or when a
capacitor's scale cannot be evaluated. Test netlists with known capacitors
check the sum against the hand value at the three corners, and one of them
is written by the extraction's own netlist writer
(tests/test_bench_scripts.py).

The figures of ``signoff run signoff/primitives.toml -j 2 --out
build/signoff/primitives_steering_quad`` with ``-D CELL=none`` for the other
six cells, of 2026-12-20, are given in the following table.

==================  ===============  =========  =========  =========  ======
row                 figure           fast_cold  tt         slow_hot   limit
==================  ===============  =========  =========  =========  ======
steering_out_cap    out_cap_max_ff   26.47 fF   34.41 fF   42.35 fF   60 fF
steering_out_match  out_cap_diff_ff  0.16 fF    0.21 fF    0.26 fF    2 fF
==================  ===============  =========  =========  =========  ======

At tt OUT1 has 34.41 fF and OUT2 34.20 fF. The earlier layout, with the output
track 0.25 um from a VDD track in every row and Metal5 base buses over the
outputs of side 1 only, had 61.4 fF and 58.3 fF in klayout-pex.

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
weight carries the base current of two npn13G2 unit devices of 176 uA
(3 mA / 17). The beta of one device (Nx = 1) at that current is given in
the following table. The hand check is tests/test_switch_beta.py, one
npn13G2 at a collector current of 176 uA and a Vce of 1.3 V, run with
``.venv/bin/python -m pytest tests/test_switch_beta.py`` on 2026-12-20
(ngspice-45). The bench figures are unit_beta and unit_base_na of
benches/steering_switch_levels.sp (section 5.4), run with ``signoff sim
signoff/primitives.toml steering_switch_levels --corner CORNER`` on
2026-12-20.

=========  ==========  ===========  ==========  ==========  ===================
corner     HBT corner  temperature  test beta   bench beta  bench base current
=========  ==========  ===========  ==========  ==========  ===================
tt         typ         27 C         835         815.5       216 nA
slow_hot   wcs         85 C         323         316.4       556 nA
fast_cold  bcs         -40 C        3151        3152        56.0 nA
=========  ==========  ===========  ==========  ==========  ===================

The beta is lowest at wcs and 85 C and highest at bcs and -40 C. The
bench's devices sit at a Vce of 1.25, 1.20 and 1.30 V and an emitter
current of 176.5 uA, and the deck of the test set to that bias gave 815.5,
316.4 and 3152.0 (a one-off run of 2026-12-20), so the differences from the
hand check come from the bias alone. The test holds each figure within
10 % of the review's 815, 316 and 3150, and fails with the HBT corner or
the temperature swapped (866 for wcs at -40 C, 1193 for bcs at 85 C).

The unit width was chosen when the base current was taken as 1.76 uA per
device (beta 100), 3 to 30 times the model's. At 3.52 uA the on-resistance
of a 4 um switch is given in the following table.

=========  =================  ======================  =====================
corner     temperature        to VBH                  to VBL
=========  =================  ======================  =====================
tt         27 C               1.45 kohm               1.73 kohm
ss         85 C               2.00 kohm               2.30 kohm
ff         -40 C              1.06 kohm               1.29 kohm
=========  =================  ======================  =====================

The switch to VBL is the weaker one because its source sits 0.3 V lower.
At 3.52 uA per unit of weight a 2 um unit would have dropped 16 mV at ss
and 85 C, too close to the 20 mV limit of section 5.4. At the model's
1.11 uA per unit of weight at slow_hot the same switch would drop about
5 mV (scaled from the 16 mV, not simulated). The 4 um unit is kept, and
its drop is well inside the limit (section 5.5). The inverter drives
static gates only, so it is kept at the smallest convenient size.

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
table. The finger list follows the format and the rule of
designs/steering_quad.toml (section 4.1) and drives both the layout and the
netlist. Each steered finger adds a select pin, an inverter and a row. A
finger of weight 0 has no pass devices, but keeps its select pin and
inverter, and its line pins sit on Metal2 stubs one strap_width_um long at
the start of its row.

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
fingers                  5 rows    name and weight of each finger: base 2, f0 1,
                                   f1 2, f2 4, f3 8
=======================  ========  ==============================================

The rules that tie the keys together are listed in the following table. Both
are checked when the floor plan is made. In the VGA both steering cells
take the one finger list of designs/vga.toml.

====  ===================================================  ======================
rule  condition                                            limit as shipped
====  ===================================================  ======================
1     inverter_nmos_width_um and inverter_pmos_width_um    4.0 um
      are at most unit_width_um, so the inverter fits in
      the height of a row
2     unit_width_um / 4 is at least track_width_um +       unit_width_um at least
      0.24 um (Mn.e), and unit_width_um / 8 at least       2.56 um
      half a Via1 landing (0.145 um)
====  ===================================================  ======================

5.4 Testbench and limits
~~~~~~~~~~~~~~~~~~~~~~~~

benches/steering_switch_levels.sp feeds VDD from the corner's supply and
VBH and VBL from ideal sources. Each base line drives the bases of weight
x 2 npn13G2 unit devices (Nx = 1, one instance with m = weight x 2), whose
models, HBT corner and temperature signoff supplies with the rest of the
corner. Their emitters are fed by an ideal sink of weight x 2 x 3 mA / 17,
so every line is loaded by the model's base current at 176 uA per device,
whatever its level. Each collector is held VOUT - VBH (0.44 V) above its
base line by a behavioural source, which puts every device at the Vce of an
on device of the steering array (1.20 to 1.30 V). A collector fixed at
VOUT (3.21 V) would put the devices on the VBL lines at 1.50 to 1.60 V,
where at fast_cold the model's weak avalanche turns their base current
negative (-70 nA for the four devices of BD_base in a trial run of
2026-12-20).

The bench steps S3 to S0 through the 16 codes with ``alter`` and an
operating point for each, prints the ten line levels of every code on a
line of their own, and then prints the figures defined in the following
table.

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
unit_beta                  collector over base current of the BO_base load devices
                           at the first operating point (all selects low)
unit_base_na               base current of one of those devices, in nA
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
3. The row is pessimistic. In the VGA a line at VBL carries almost no base
   current, while the bench loads it as fully as a line at VBH.

The complement is held to at least 260 mV, which is 300 mV less 20 mV on
each line of a pair. The row exists to catch a swapped sense.

The spread, the beta and the base current have no row. Two lines at VBH
that differ by 1 mV move 3.9 % of current between their unit devices at
27 C, but with weight-scaled switches every line at VBH drops by the same
amount, and the spread shows what the wiring adds. The beta and the base
current show the load that the bench applied at the corner, and are
compared with a hand check in section 5.1. level_err_max_mv and
level_spread_mv are listed in the bench's ``as_printed`` because they fall
well under 1 mV at fast_cold.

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
wiring capacitance. The figures of the bench with the model's base
currents are given in the following table. They are from ``signoff sim
signoff/primitives.toml steering_switch_levels --corner CORNER`` of
2026-12-20 on the own extraction (with wiring resistance and capacitance),
and from the same command with ``--schematic`` on the schematic netlist.
``signoff run signoff/primitives.toml`` in ``make test`` of 2026-12-20
gave the same figures on the own extraction.

=========  ============================  ============================  ============================
corner     level_err_max_mv              level_complement_min_mv       level_spread_mv
=========  ============================  ============================  ============================
tt         0.800 (schematic 0.748)       300.12 (schematic 300.12)     0.035 (schematic under 0.001)
slow_hot   2.80 (schematic 2.55)         300.33 (schematic 300.33)     0.168 (schematic under 0.001)
fast_cold  0.152 (schematic 0.144)       300.03 (schematic 300.03)     0.005 (schematic under 0.001)
=========  ============================  ============================  ============================

The bench with beta-100 loads (1.76 uA per device) gave the figures in
the following table, from the same command on the own extraction of the
same layout, run on 2026-12-20 before the loads were changed.

=========  ================  =======================  ===============
corner     level_err_max_mv  level_complement_min_mv  level_spread_mv
=========  ================  =======================  ===============
tt         6.53              301.0                    0.281
slow_hot   8.89              301.1                    0.531
fast_cold  4.78              300.8                    0.164
=========  ================  =======================  ===============

The model's base current lowers the error by a factor of 3 at slow_hot and
of 30 at fast_cold. The largest error is on the VBL lines of f3, whose
switches are the weaker ones. At fast_cold the printed levels of all VBL
lines agree to 0.01 mV. Because the lines at VBL drop more than those at
VBH, the complement stays above 300 mV. The wiring adds 0.05 mV (tt) to
0.25 mV (slow_hot) to the error and all of the spread. The spread comes
from the f3 row, whose output line is fed at the left end of the row and
leaves at the right end, and whose Metal2 tracks carry eight times the
current of the f0 row over a row five times longer. At tt it is 0.13 % of
the current of the f3 unit devices. With the beta-100 loads, tracks of
0.7 um were tried and gave 0.22 mV of spread for 7 % more area, so they
were not kept.

The bench with the gates of f0 swapped in the schematic netlist gave a
complement of -300.1 mV and an error of 300.7 mV at tt (ngspice-45 on the
deck and netlist that ``signoff sim --schematic`` wrote, with the four
gate nets of f0 exchanged, run on 2026-12-20).

6 Resistor pair (resistor_pair)
-------------------------------

6.1 Design
~~~~~~~~~~

The resistor pair is the generator of the VGA's matched rppd resistors,
the emitter degeneration pair (about 14 ohm per side), the load pair (about
30 ohm) and the 5 kohm input bias resistors. Two resistors A and B are
built from equal unit segments. Each segment is a straight rppd PCell of
its own with b = 0, so LVS reads the drawn length (the kit's LVS deck
reports a bent resistor longer than drawn). The segments of one resistor
are joined either in parallel, for low values, or in series, for high
ones. The ratio A:B is a pair of whole segment counts per unit, so 1:1,
1:2 and 2:1 pairs use the same segment.

The default file designs/resistor_pair.toml is the degeneration pair. It
has 6 segments per resistor, each 3 um wide and 0.68 um long, joined in
parallel. The body area is 12.2 um2 per resistor, above the 10 um2 that the
plan's mismatch budget assumes.

The value of one segment follows from the kit's rppd model, and is given
by the following expression.

  R_seg = Rsh x l / (w + 2 dw) + 2 x Rz / w

Here Rsh is the sheet resistance of the body, dw = 0.006 um is the width
offset that the model adds twice (once in the rppd subcircuit and once as
xw of the r3_cmc model), and Rz = 35 ohm um is the head resistance of each
end (rzspec). The terms are given in the following table for the default
segment at tt and 27 C.

=====================  ======================================  ===========
term                   expression                              value
=====================  ======================================  ===========
body                   260 ohm x 0.68 um / 3.012 um            58.70 ohm
two heads              2 x 35 ohm um / 3 um                    23.33 ohm
segment                sum                                     82.03 ohm
resistor, 6 parallel   82.03 ohm / 6                           13.67 ohm
=====================  ======================================  ===========

A resistor of n segments in series is n x R_seg. The PCell's own label
reads 79.55 ohm for this segment, because its formula leaves out the
model's second width offset.

The heads make 28 % of the value, and only the body follows the kit's
sheet corners (234 ohm at bcs and 286 ohm at wcs). The body has a
temperature coefficient of +170 ppm/K and the heads of -950 ppm/K, so the
schematic value moves by -5.8 % at fast_cold and by +6.3 % at slow_hot.

The VGA counts the extracted emitter wiring as part of Re, so the segment
length is set on the extracted netlist, where the wiring adds its own spread
over the corners to the model's. The own extraction writes every segment
with postsim = 0, so the kit's model carries the heads and their contacts,
and the pads, vias and tracks add 0.12 to 0.14 ohm at each end of a
resistor at tt (0.07 ohm at fast_cold, 0.29 ohm at slow_hot). The extracted
value is 13.93, 15.11 and 13.00 ohm at tt, slow_hot and fast_cold, inside
the rows' 12.92 to 15.18 ohm (section 1.1). At the earlier 0.65 um the
fast_cold value was 12.65 ohm, and 0.67 um would leave about 12.87 ohm. A
10 nm step of the segment length moves the value by 1 %.

Each resistor carries 3 mA in the VGA, which is 0.5 mA in each 3 um
segment or 0.17 mA/um. The kit's limit for rppd (the PCell's Imax,
ipspec) is 1.2 mA/um, and the generator refuses a design whose segment
current at current_ma exceeds it.

6.2 Layout
~~~~~~~~~~

The segments stand side by side in one row, in the order D ABBA ABBA ABBA
D, so the centroids of A and B coincide. D is a dummy segment with both
heads tied to the guard ring on Metal1. For other ratios the generator
repeats a group of the reduced ratio, either one that reads the same both
ways (BAB for 1:2) or a group followed by its mirror image (AB BA for 1:1).
Two odd segment counts have no common centroid in one row, and such a
design is refused with an error.

The body space is 0.9 um. The least space at which neighbouring PCells
keep their own layer rules is 0.82 um (Sal.b plus twice Sal.c), and the
generator reads it from the PCell's shapes and the kit's rule values. A
trial at 0.80 um with that check bypassed failed Sal.b in 13 places, and
one at 0.82 um passed. Every segment, dummies included, sees the same
neighbours.

Each head is extended into a Metal1 pad of 2.5 um, with a Via1 array onto a
Metal2 riser of the same width. The risers run to Metal3 tracks of 2.5 um
below and above the row, with a Metal4 copy of each track on a Via3 array.
Below the row the B1 track lies nearer to the segments and the A1 track
farther, and above the row the order is reversed, so each resistor has one
near and one far end. In parallel both tracks of a side span the same
columns. In series each link between two segments of a resistor has its
own short track, the links alternate between the bottom and the top, and
overlapping tracks are placed on separate rows. A guard ring of 0.8 um
encloses the row 0.6 um outside the PCells and the tracks, and ties the
substrate, which is the rppd bulk, to VSS.

The pads and tracks were 2 um until the own extraction showed the
resistor at 15.22 ohm at slow_hot with the longer segment, over the rows'
15.18 ohm, because the vias reach 20 ohm a cut at that corner. With 2.5 um
the wiring at slow_hot falls to 0.29 ohm at each end, and the value to
15.11 ohm. The cell is 56.90 um by 19.82 um, which signoff gives as
1,132 um2 with the ring's implant (run of 2026-12-20). The layout and
netlist were written in 4.5 s from an empty device cache and in 0.1 s from
a filled one at the earlier size (same 8-core machine as section 1).

6.3 Pins and parameters
~~~~~~~~~~~~~~~~~~~~~~~

The pins are listed in the following table, in subcircuit order.

=====  =====  ====================================================
pin    layer  description
=====  =====  ====================================================
A1     M4     first end of A, middle of the far bottom track
A2     M4     second end of A, middle of the near top track
B1     M4     first end of B, middle of the near bottom track
B2     M4     second end of B, middle of the far top track
VSS    M1     substrate, guard ring and dummies, top of the ring
=====  =====  ====================================================

In series the pins sit on the end segments' own tracks. The parameters of
designs/resistor_pair.toml are listed in the following table.

==================  ========  ====================================================
key                 default   meaning
==================  ========  ====================================================
ratio               [1, 1]    segments of A and B per unit, each 1 to 16
segments_per_unit   6         segments in one unit of the ratio
join                parallel  parallel or series
segment_width_um    3.0       segment width, at least Rppd.a, on a 10 nm step
segment_length_um   0.65      segment length, at least Rppd.e, on a 10 nm step
segment_space_um    0.9       space between segment bodies
dummies_per_end     1         dummy segments at each end of the row
pad_length_um       2.0       Metal1 pad beyond each head, holds the Via1 array
track_width_um      2.0       width of the Metal3 and Metal4 tracks
ring_width_um       0.8       width of the guard ring
ring_gap_um         0.6       space from the PCells and tracks to the ring
current_ma          3.0       design current of each resistor
==================  ========  ====================================================

The rules that tie the keys together are listed in the following table. The
generator refuses a file that breaks one. The least segment space and the
current limit were read from the kit on 2026-12-20 (``Segment.min_space``
and ``current_limit`` of resistor_pair.py).

====  ===================================================  ======================
rule  condition                                            limit as shipped
====  ===================================================  ======================
1     the segment counts of A and B (each entry of ratio   6 and 6
      x segments_per_unit) are not both odd, so that
      the row has one centroid
2     current_ma, divided by the segments of a resistor    current_ma at most
      in parallel, is at most 1.2 mA/um (rppd ipspec of    3.6 mA in series, and
      the PCell) x segment_width_um                        the key's 20 mA in
                                                           parallel
3     segment_space_um is at least the space at which      0.82 um for 3 um by
      neighbouring PCells keep their SalBlock, pSD,        0.68 um segments
      EXTBlock, GatPoly and Metal1 spaces
4     ring_gap_um is at least EXTB.c + pSD.c1 and Sal.d    0.34 um
====  ===================================================  ======================

6.4 Testbench and limits
~~~~~~~~~~~~~~~~~~~~~~~~

benches/resistor_pair_value.sp holds A2 and B2 at 0.6 V, the tail level
of the VGA, and drives 3 mA into each of A1 and B1 from ideal sources. The
figures are defined in the following table.

=============  ===========================================================
figure         definition
=============  ===========================================================
ra_ohm         (V(A1) - V(A2)) / 3 mA
rb_ohm         (V(B1) - V(B2)) / 3 mA
ratio          ra_ohm / rb_ohm
ratio_err_pct  100 (ratio / 1 - 1), against the design ratio of 1:1
=============  ===========================================================

6.4.1 Values
^^^^^^^^^^^^

The design value is 14 ohm at tt on the extracted netlist. The limits
apply the model's corner spread of this segment (-5.8 % and +6.3 %) and a
further 2 % on either side for the setting of the design value, which gives
at least 14 x 0.942 x 0.98 = 12.92 ohm and at most 14 x 1.063 x 1.02 =
15.18 ohm at every corner. A value outside them means a wrong segment
size, join or count.

6.4.2 Ratio
^^^^^^^^^^^

Without mismatch the ratio is held from 0.995 to 1.005 at every corner. A
0.5 % difference is 0.07 ohm at 14 ohm, under a third of the 0.23 ohm
emitter difference at which the pair's split row fails (section 3.4.2),
and under one sigma of the random ratio error.

6.4.3 Ratio mismatch
^^^^^^^^^^^^^^^^^^^^

The gain of a VGA instance is 2 RL / (RT1 + RT2), where RT = Re + 1.8 ohm +
VT / 3 mA = 24.4 ohm (section 3.4.1). A relative error d of both
degeneration resistors moves the gain by s x d with s = 14 / 24.4 = 0.574,
and the sum of the two resistors has half the sigma of their ratio error
when the two are independent. The 3 sigma gain difference between two
instances that one pair causes is therefore given by the following
expression, where M is the 3 sigma ratio error in percent.

  dG = 8.69 dB x s x M / (100 x sqrt(2))

The gain-mismatch budget is 0.5 dB, and the diffpair takes 0.10 dB of it
(section 3.4.1), which leaves 0.49 dB in quadrature. The degeneration and
load pairs share that equally, so each may cause 0.35 dB. With s = 0.574
this is a ratio mismatch of at most 9.8 %, at tt with 30 samples and
3 sigma about the mean. The load pair has s = 1 and will need 5.6 %.

The kit's mismatch model varies each segment's sheet resistance by
1.5 % / sqrt(w l), and its width and length by 0.01 um / sqrt(l) and
0.01 um / sqrt(w) (w and l in um). For the default segment the body varies
by 1.45 %, which is 1.03 % of the schematic segment value and 0.97 % of the
extracted one. Six segments in parallel and two resistors give an expected
3 sigma ratio error of 1.78 % on the schematic and 1.69 % on the extracted
netlist, which is 0.06 dB of gain difference.

The rows are listed in the following table.

=======================  ========================================  ===================  ===================
row                      figure                                    statistic            limit
=======================  ========================================  ===================  ===================
resistor_value_a         resistor_pair_value.ra_ohm                every corner         12.92 to 15.18 ohm
resistor_value_b         resistor_pair_value.rb_ohm                every corner         12.92 to 15.18 ohm
resistor_ratio           resistor_pair_value.ratio                 every corner         0.995 to 1.005
resistor_ratio_mismatch  resistor_pair_value.ratio_err_pct         3 sigma, 30 samples  max 9.8 %
=======================  ========================================  ===================  ===================

6.5 Results
~~~~~~~~~~~

The figures of this section are those of the earlier design (0.65 um
segments, 2 um pads and tracks) on Magic's netlist. The present design's
rows on the own extraction are in section 1.1.

``signoff run signoff/primitives.toml`` of 2026-12-19 found no DRC
error, matched 14 devices and 5 ports in LVS and extracted 88 fF of wiring
capacitance and 236 wiring resistors. The figures on the extracted netlist
are given in the following table, with a standalone ngspice-45 run of the
same bench on the schematic netlist.

=========  ===========================  =======  =======  ==========
corner     ra_ohm (schematic)           rb_ohm   ratio    limit met
=========  ===========================  =======  =======  ==========
tt         13.949 (13.240)              13.938   1.00081  yes
slow_hot   14.813 (14.077)              14.802   1.00076  yes
fast_cold  13.149 (12.472)              13.138   1.00086  yes
=========  ===========================  =======  =======  ==========

The ratio mismatch with signoff's seeds 1 to 30 is 1.68 % (mean 0.013 %,
sigma 0.555 %), against the limit of 9.8 %. The same extracted netlist run
standalone for the seeds 101 to 400 gave a sigma of 0.574 % and a 3 sigma
error of 1.72 %, and the ten 30-seed blocks of that run ranged from 1.31 %
to 2.15 %. The hand value of 1.69 % lies inside that spread. On the
schematic, ``signoff sim --schematic`` gave a sigma of 0.561 % over 30
seeds (3 sigma 1.68 %) against a hand value of 1.78 %.

The 0.08 % systematic ratio error comes from the wiring. Magic's
resistance network has a far-minus-near end difference of 0.018 ohm below
the row and 0.005 ohm above it, so the mirrored track order does not
cancel it exactly.

The hand value of section 6.1 is checked by tests/test_resistor_pair.py,
which runs the bench standalone at tt on the schematic netlist and reads
the sheet resistance, the width offsets and rzspec from the kit's model
files. The bench gave 13.2404 ohm against a hand value of 13.2404 ohm in parallel,
and 476.681 ohm against 476.653 ohm in series (6 segments), and the test
allows 0.05 %. Trial layouts with a 1:2 ratio, with two dummies at each
end, with a 4-segment series pair of 1 um by 4.6 um segments (about
5 kohm) and with 2:1 series segments of the least size 0.5 um by 0.5 um
all passed DRC, LVS and extraction. They are not kept as design files.

7 Tail mirror (tail_mirror)
---------------------------

7.1 Design
~~~~~~~~~~

The tail mirror sets the 6 mA tail current of the VGA from a 0.2 mA
reference. It is built from identical sg13_hv_nmos unit devices, each
4 fingers of 10 um by 2 um (w = 40 um). The reference leg has ref_units
units and is diode-connected inside the cell. The output legs have the
binary weights 1, 2, 4, 8 and 16 units. The generator joins the legs that
make up the requested ratio, which is the joined unit count over
ref_units, and ties every other leg off with its gate and drain on VSS.
The default ratio of 30 joins the legs of 2, 4, 8 and 16, so the leg of 1
is tied off.

Any whole ratio from 1 to 31 can be made with the default legs. A ratio
that no set of legs makes, a ratio of zero or less, and a ratio times
ref_units that is not a whole number fail with an error that names the
range the legs can make. Where several sets of legs give the same sum, the
set with the fewest legs is taken, and then the one with the heavier legs.

The source and the bulk share one pin, VSS. The bulk of sg13_hv_nmos is the
p substrate, which is the ground of the VGA, so a separate source pin would
only be joined to it outside the cell. With the source on the bulk there is
no body effect.

The unit size is set by the output's headroom. The tail node sits at
0.53 V at -40 C, and the output must stay in saturation there with margin
while each unit carries 0.2 mA. The candidate units are compared in the
following table, on the schematic with the output bench of section 7.4.
Vdsat is the model's saturation voltage of an output unit at 0.5 V.

==============  ================  ================  =====================  =========
unit            Vdsat, ss 85 C    Vdsat, ff -40 C   worst error at 0.5 V   gate area
==============  ================  ================  =====================  =========
20 um / 2 um    0.52 V            0.41 V            -5.55 % (ss)           40 um2
40 um / 1 um    0.29 V            0.23 V            -4.04 % (ss)           40 um2
40 um / 1.5 um  0.35 V            0.28 V            -3.17 % (ss)           60 um2
40 um / 2 um    0.40 V            0.32 V            -2.86 % (ss)           80 um2
80 um / 2 um    0.30 V            0.24 V            -2.09 % (ss, ff)       160 um2
==============  ================  ================  =====================  =========

The 40 um by 2 um unit was chosen. It leaves 0.21 V between Vdsat and the
0.53 V of the tail node at -40 C. A shorter unit loses more current to the
output conductance at low drain voltage, and the 80 um unit gains only
0.8 % for twice the area. The error at 0.5 V is mostly the output
conductance between the reference drain at about 1.05 V and the output
drain, so it does not fall much with more width.

7.2 Layout
~~~~~~~~~~

The units are placed in rows of equal length. The unit labels form a
mirror-symmetric sequence that is folded row by row, so every unit and its
mirror about the array centre belong to the same leg. The odd unit of the
reference (ref_units odd) takes the centre. The odd unit of any further
leg of odd weight sits beside the centre, k columns to the right for the
k-th such leg, with a filler unit at its mirror position. Filler units
also complete the last positions when the unit count does not fill the
rows. Within half of the sequence the pairs of each leg are spread evenly.

The arrangement gives the following centroid properties, which
tests/test_tail_mirror.py checks on the placed devices for every ratio
from 1 to 31.

1. The reference leg and every leg of even weight have their centroid at
   the array centre, in both axes.
2. A leg of odd weight w other than the one at the centre has its
   centroid k column pitches over w to the right of the centre, and on
   the centre row.
3. The joined legs therefore share the reference centroid exactly for
   every even ratio of the default legs. An odd ratio joins the leg of 1,
   whose unit is one column right of the centre, and its centroid is off
   by 10.04 um over the ratio (0.32 um at ratio 31).

The default grid is 3 rows of 11 units. The rows read as follows, from the
bottom row up, where leg0 to leg4 are the legs of 1 to 16 units.

=====  ==================================================================
row    units, left to right
=====  ==================================================================
2      leg4 leg3 leg4 leg1 leg4 leg3 leg4 leg2 leg4 leg3 leg4
1      leg2 leg4 leg3 leg4 filler ref leg0 leg4 leg3 leg4 leg2
0      leg4 leg3 leg4 leg2 leg4 leg3 leg4 leg1 leg4 leg3 leg4
=====  ==================================================================

Every row ends in a dummy device of 2 fingers of the unit's finger width
and length at both ends, with all its terminals on VSS. The placement does
not depend on the ratio. Only the wiring of each unit follows its role.

Each row has a gate zone below the devices and four Metal2 tracks over
them, VSS, OUT, REF and VSS from the bottom. Every source column lands on
both VSS tracks through Via1. The drain columns land on OUT for a joined
unit, on REF for a reference unit and on both VSS tracks for a tied-off
unit, a filler or a dummy. The gates of each unit are joined by a poly bar
with contacts on every finger and a Metal1 strip, which reaches the REF
gate track for the reference and joined units and the VSS band below it
for the others. A ptap strip runs between each pair of rows inside the
thick oxide, and a ptap guard ring of 0.8 um encloses the array. The ring's
bottom bar serves as the tie of the first row, and the VSS band on Metal2
between two rows covers the upper VSS track of the lower row, the ptap
strip and the edge of the next gate zone.

The 6.2 mA of source current is collected on a mesh. A Metal3 VSS strap
runs over every boundary between two devices, with Via2 onto every VSS
track and band, and a 10 um Metal4 bar over each row is joined to every
strap through Via3. The VSS pin sits on the middle bar at the array
centre, above the reference unit, so the drop from the outer units to the
pin is shared alike by units on both sides of the centre. A 3 um Metal3
strap over the left dummies joins the OUT tracks, and a 1 um strap over
the right dummies joins the REF drain and gate tracks. All spacings and
enclosures are read from the kit's rule file by name. The pSD of each
ptap strip keeps the pSD.j1 space of 0.40 um from the gates of the row
below, and the top ring bar keeps the TGO.b space from the thick oxide.

The cell is 123.64 um by 40.25 um, which is 4,976 um2. The gate area is
2,640 um2 in the 33 units and 240 um2 in the 6 dummies.

7.3 Pins and parameters
~~~~~~~~~~~~~~~~~~~~~~~

The pins are listed in the following table, in subcircuit order.

=====  =====  ==========================================================
pin    layer  description
=====  =====  ==========================================================
REF    M3     reference drain and gate, diode-connected inside the cell,
              at the top of the right strap
OUT    M3     drains of the joined legs, at the top of the left strap
VSS    M4     sources, bulk, substrate, guard ring, tied-off legs,
              fillers and dummies, at the array centre
=====  =====  ==========================================================

The parameters of designs/tail_mirror.toml are listed in the following
table.

==================  ===============  ================================================
key                 default          meaning
==================  ===============  ================================================
finger_width_um     10.0             width of one finger, on a 10 nm step
length_um           2.0              gate length, at least Gat.a3 (0.45 um)
unit_fingers        4                fingers of one unit device
ref_units           1                units of the reference leg
legs                1, 2, 4, 8, 16   units of each output leg, at most 8 legs
ratio               30               joined units over ref_units
rows                3                rows of units, odd
dummy_fingers       2                fingers of the dummy at each row end
ring_width_um       0.8              width of the guard ring and the ptap strips
ring_gap_um         0.6              least space from the devices to the ring sides
bus_width_um        2.0              width of the OUT tracks
track_width_um      0.6              width of the REF drain and gate tracks
strap_width_um      1.0              width of the VSS and REF straps
out_strap_width_um  3.0              width of the OUT strap
==================  ===============  ================================================

The rules that tie the keys together are listed in the following table. The
generator refuses a file that breaks one. A Via1 landing is 0.29 um (V1.a
and two V1.c1), and metal spaces are 0.24 um (Mn.e). The strap limit was
found by building the shipped file with other strap widths on 2026-12-20.

====  ===================================================  ======================
rule  condition                                            limit as shipped
====  ===================================================  ======================
1     ratio x ref_units is a whole number of units, and    ratio 1 to 31
      some set of legs sums to it (the fewest legs win,
      then the heavier ones)
2     finger_width_um is at least bus_width_um +           4.48 um
      track_width_um + 3 x 0.24 um + 4 x 0.29 um, so
      that each VSS track holds two landings
3     half of out_strap_width_um (left) or of              with one dummy finger,
      strap_width_um (right), 0.24 um and half of          out_strap_width_um
      strap_width_um fit between the centre of the end     1.0 um fits and 1.5 um
      dummy and the next device boundary; the dummy        does not
      widens with dummy_fingers
====  ===================================================  ======================

7.4 Testbenches and limits
~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/tail_mirror_output.sp drives 0.2 mA into REF from an ideal source
and holds OUT with a voltage source. It prints the gate voltage, sets OUT
to that voltage for the ratio at equal drain voltages, and then sweeps OUT
from 0.3 V to 1.0 V in 71 points. benches/tail_mirror_match.sp runs the
mismatch models and holds OUT at the gate voltage, so that the systematic
error of the output conductance drops out and only the random part is
left. The figures are defined in the following table, where the error is
100 (I(OUT) / (30 x 0.2 mA) - 1).

===============  ====================  =================================================
figure           testbench             definition
===============  ====================  =================================================
vgate_v          tail_mirror_output    V(REF), the gate voltage of every joined unit
ratio_equal_vds  tail_mirror_output    I(OUT) / I(REF) with V(OUT) = V(REF)
err_050_pct      tail_mirror_output    error at V(OUT) = 0.5 V, signed
err_060_pct      tail_mirror_output    error at V(OUT) = 0.6 V, signed
err_080_pct      tail_mirror_output    error at V(OUT) = 0.8 V, signed
err_max_abs_pct  tail_mirror_output    largest magnitude of the three errors
ratio_err_pct    tail_mirror_match     error with V(OUT) = V(REF), one mismatch sample
===============  ====================  =================================================

The limits follow from the tail current's part in two rows of the VGA.
The gain of the degenerated pair is RL over the total emitter resistance
RT = Re + 1.8 ohm + VT / I, which is 24.4 ohm at 3 mA per side (section
3.4.1). Only the VT / I part follows the current, so a change of the tail
current by a fraction e changes the gain by 0.35 e, which is 0.031 dB per
percent. The input compression point moves with the current itself, by
0.087 dB per percent. The supply current is about 7.4 mA at ff, bcs and
85 C against the 8 mA limit of supply_current, so a tail current of about
7.1 mA there has 0.6 mA (8 %) of headroom.

The output error is held to at most 4.0 % at 0.5 V, 0.6 V and 0.8 V at
every corner. A tail current 4 % high at the fast corner and 85 C adds
0.28 mA and still leaves 0.3 mA of the headroom for mismatch. A tail 4 %
low lowers the gain by 0.12 dB and the compression point by 0.35 dB, which
is a fifth of the 1.8 dB margin of p1db at fast_cold. In the window the
error is negative and comes from the output conductance, and at the tail
node's own levels it is about -1.7 % (0.60 V at 27 C), a value that the
reference resistor of the VGA can absorb.

The mismatch row takes the same share of the 0.5 dB gain_mismatch budget
as the pair (section 3.4.1), 0.10 dB. Each VGA instance has its own mirror,
so the gain difference of two instances from their mirrors has
sqrt(2) x 0.031 dB per percent of the 3 sigma ratio error, which is
0.043 dB/%. The limit is therefore a 3 sigma ratio error of 2.3 %, taken
as mean plus and minus 3 sigma within -2.3 % and +2.3 % over 30 samples at
tt. On the supply side 2.3 % is 0.16 mA at the fast corner, inside the
headroom left by the output error.

The gate voltage has no row. It sets the reference resistor of the VGA,
whose current is (VDD - vgate_v) / R, and its spread over the corners
reaches the supply_current row of the VGA directly.

The rows are listed in the following table.

===============  ===================================  ============================  ================  =======================
row              figure                               statistic                     limit             corners
===============  ===================================  ============================  ================  =======================
mirror_error     tail_mirror_output.err_max_abs_pct   every run                     max 4.0 %         tt, slow_hot, fast_cold
mirror_mismatch  tail_mirror_match.ratio_err_pct      mean and 3 sigma, 30 samples  -2.3 % to 2.3 %   tt
===============  ===================================  ============================  ================  =======================

7.5 Results
~~~~~~~~~~~

``signoff run signoff/primitives.toml`` of 2026-12-19 found no DRC
error, matched 39 devices and 3 ports in LVS, and extracted 978 fF and
5,376 resistors of wiring. Magic extracts each finger as a device of its
own, 144 in all. The figures on the extracted netlist (with wiring
resistance and capacitance) are given in the following table, with a
standalone ngspice-45 run of the same bench on the schematic netlist in
parentheses.

=========  ================  ================  ================  ================  ================  ===================
corner     err_050_pct       err_060_pct       err_080_pct       err_max_abs_pct   vgate_v           ratio_equal_vds
=========  ================  ================  ================  ================  ================  ===================
tt         -2.53 (-2.43)     -1.79 (-1.71)     -0.87 (-0.80)     2.53 (2.43)       1.053 (1.052)     29.982 (30.000)
slow_hot   -2.99 (-2.86)     -1.99 (-1.91)     -0.97 (-0.90)     2.99 (2.86)       1.105 (1.104)     29.985 (30.000)
fast_cold  -2.29 (-2.19)     -1.68 (-1.60)     -0.78 (-0.71)     2.29 (2.19)       1.002 (1.002)     29.980 (30.000)
=========  ================  ================  ================  ================  ================  ===================

The wiring lowers the output by about 0.06 % at equal drain voltages and
by 0.1 % at 0.5 V. That is the sign expected from the VSS mesh, on which
the outer units sit slightly above the reference at the centre, next to
the pin.

The mismatch results at tt are given in the following table. signoff uses
the seeds 1 to 30, and the schematic run used the same seeds.

=========================================  =========  =========  =========
run                                        mean       sigma      3 sigma
=========================================  =========  =========  =========
extracted, signoff, 30 samples             -0.009 %   0.345 %    1.04 %
schematic, standalone, seeds 1 to 30       -0.049 %   0.393 %    1.18 %
hand value for the schematic               0          0.394 %    1.18 %
=========================================  =========  =========  =========

The hand value takes the kit's mismatch parameters from
sg13g2_moshv_mismatch.lib. Each unit draws a threshold shift of
7 mV / sqrt(W L), a mobility factor of 0.5 % / sqrt(W L) and absolute
deviations of 3 nm in w and l. With gm / I = 4.51 /V from the operating
point the unit current has a sigma of 0.388 %, of which 0.353 % is the
threshold and 0.150 % the length, and the ratio of one reference unit to
30 output units has sqrt(1 + 1/30) of it. The extracted netlist shows less
because Magic's per-finger devices draw their length deviation once per
finger, which halves the length term of a unit (hand value 1.12 %).

tests/test_tail_mirror.py runs both benches standalone on the schematic at
tt. The ratio at equal drain voltages is compared with the joined unit
count within 0.1 % (30.000 against 30, and 31.000 against 31 with the leg
of 1 joined), where one leg more or less moves it by at least 3.2 %. The
3 sigma mismatch of seeds 1 to 30 is compared with the hand value within
40 %, three standard errors of a 30-sample sigma, so a factor of 2 fails.
The measurement code of both benches is checked on a stand-in cell of a
5 kohm resistor and a behavioural output current, with the worst error at
each of the three voltages and with both signs. The test file runs in
about 7 s with a filled device cache. The layout and netlist are written
in 4.1 s from an empty cache (one klayout run for the unit and the dummy)
and in 0.3 s from a filled one.

8 Capacitor array (cap_array)
-----------------------------

8.1 Design
~~~~~~~~~~

The capacitor array holds the two input coupling capacitors of the VGA.
It is built from unit cap_cmim capacitors, each drawn by the kit's cmim
PCell as a MIM plate between a Metal5 bottom plate and a TopMetal1 top
plate. The units are placed in rows and columns, and the rows are joined
into groups. Group g joins its top plates to pin Tg and its bottom plates
to pin Bg. Every unit is a device of its own in the netlist, written with
the top plate first (cap_cmim PLUS MINUS).

The kit's model gives a unit the following capacitance.

  C = CJ w l + CJSW 2 (w + l)

CJ is cap_carea of the corner library (1.5 fF/um2 at typ, 10 % lower at
bcs and 10 % higher at wcs) and CJSW is 40 aF/um at every corner. The
temperature coefficient of 3.6 ppm/K moves C by 0.02 % between 27 C and
either end of the temperature range. The unit is 13 um by 13 um, which is
253.5 fF of area term and 2.08 fF of perimeter term (0.81 %). The kit's
default unit of 7 um would carry 1.5 % in the perimeter term, and the size
of 13 um gives 8 units per group for about 2 pF. A group is
8 x 255.58 fF = 2.0446 pF at typ.

The MIM rules of section 6.11 are read from the kit's rule file by name.
The unit side lies from MIM.a (1.14 um) to the square root of MIM.g
(75 um), so a unit never exceeds the largest MIM device of 5,625 um2, and
the 169 um2 unit is well above MIM.f (1.3 um2). The PCell itself keeps
MIM.c (0.6 um of Metal5 around the MIM) and MIM.d (0.36 um of MIM around
each via). The kit's density rules are global or use 800 um windows, so
they are judged on the chip and not on this cell. Plates over MIM need no
slits (Slt.e1), and no metal plate of the cell outside the MIM is larger
than 35 um in both directions.

The rows are dealt to the groups in mirrored blocks. For 2 groups and 4
rows the order from the bottom is 1 2 2 1, so both groups have 8 units and
share one centroid. Any group count that divides the row count is
accepted, and one that does not is refused with an error that names both.

In the VGA the top plate is meant to face the base of the input device and
the bottom plate the input pin. The top plates of the two groups see
equal shunt capacitance (section 8.5), while the bottom plates carry about
30 fF to VSS that differs by 2.7 fF between the groups. On the input pin
that capacitance is driven by the 50 ohm source, where it is harmless.

8.2 Layout
~~~~~~~~~~

The units are placed at a pitch of 14.8 um along a row and 17.52 um
between rows. The bottom plates of a row are merged into one Metal5 plate,
and a TopMetal1 strap of 4 um runs along the centre of the row over all
top plates. Group 1 has its buses at the right of the array and group 2 at
the left. Each side carries a TopMetal2 bus for the top plates over a
Metal4 bus for the bottom plates, both 3 um wide. A row reaches only the
buses of its own group, with TopVia2 from its strap and Via4 from its
Metal5 plate, so no row crosses a wire of the other group.

A grounded TopMetal1 shield of 1.64 um (TM1.a) runs between every two rows
and outside the outer rows, 1.64 um (TM1.b) from the top plates. Each
shield is dropped to Metal1 at both ends, beyond the buses, through
TopVia1 and a via stack to the substrate ring. The shields are there
because the order 1 2 2 1 puts both outer rows in group 1, while the two
rows of group 2 face each other. The extracted top-plate capacitances of
three variants are compared in the following table (Magic, same units and
buses).

=======================  ==========  ==================  =========  ==========
variant                  area        T to VSS            T1 to T2   centroids
=======================  ==========  ==================  =========  ==========
1 2 2 1, no shields      4,491 um2   10.4 fF and 6.9 fF  7.5 fF     shared
1 2 1 2, no shields      4,491 um2   8.6 fF each         10.7 fF    one row apart
1 2 2 1, shields         5,625 um2   25.1 fF each        1.1 fF     shared
=======================  ==========  ==================  =========  ==========

With the shields every row has a shield on each side, so both groups see
the same neighbours and keep their common centroid. The capacitance
between T1 and T2 counts twice for a differential signal, so the shunt
that one base sees in differential mode is 27.3 fF with the shields, 30.1
fF for the interleaved rows and 25.4 fF against 21.9 fF for the plain
mirrored rows. Wider shield spaces were tried and gave 19.4 fF to VSS at
3 um (6,437 um2) and 17.4 fF at 5 um (7,632 um2).

A ptap ring of 0.8 um encloses the cell 1 um outside the shields and
carries VSS. The cell is 74.68 um by 75.32 um. Signoff reports
5,634 um2, of which 2,704 um2 is MIM, so the 1.5 fF/um2 of the plan holds
for the MIM area and the cell as a whole gives 0.73 fF/um2.

8.3 Pins and parameters
~~~~~~~~~~~~~~~~~~~~~~~

The pins are listed in the following table, in subcircuit order.

======  ==========  =======================================================
pin     layer       description
======  ==========  =======================================================
T1      TopMetal2   top plates of group 1, at the upper end of its bus
B1      Metal4      bottom plates of group 1, at the lower end of its bus
T2      TopMetal2   top plates of group 2, at the upper end of its bus
B2      Metal4      bottom plates of group 2, at the lower end of its bus
VSS     Metal1      substrate ring and shields
======  ==========  =======================================================

More groups add the pins T3, B3 and so on before VSS. The parameters of
designs/cap_array.toml are listed in the following table.

===============  =======  ======================================================
key              default  meaning
===============  =======  ======================================================
unit_width_um    13.0     MIM width of a unit (w), from MIM.a to 75 um
unit_length_um   13.0     MIM length of a unit (l), from MIM.a to 75 um
rows             4        rows of units
columns          4        units in a row
groups           2        groups of rows
unit_space_um    1.8      space between the MIM plates of a row, at least TM1.b
shield_space_um  1.64     space from the top plates to a shield, at least TM1.b
strap_width_um   4.0      width of the TopMetal1 strap of a row
bus_width_um     3.0      width of the TopMetal2 and Metal4 buses
ring_width_um    0.8      width of the substrate ring
ring_gap_um      1.0      space from the outer shields to the ring
===============  =======  ======================================================

The rules that tie the keys together are listed in the following table. The
cmim PCell draws the top plate 0.2 um inside the MIM plate on every side.

====  ===================================================  ======================
rule  condition                                            limit as shipped
====  ===================================================  ======================
1     groups divides rows (refused otherwise)              4 rows, 2 groups
2     with two or more groups, rows / groups is even, so   2 rows a group
      that the groups share one centroid (not checked
      by the generator, held by the tests)
3     strap_width_um is at most unit_length_um - 0.4 um,   12.6 um
      the height of the top plate (refused otherwise)
====  ===================================================  ======================

8.4 Testbench and limits
~~~~~~~~~~~~~~~~~~~~~~~~

benches/cap_array_value.sp holds every pin at 0 V through its own source
and runs two AC analyses at 1 GHz. In the first, the source on T1 carries
1 V, and in the second the source on T2. The current that leaves the
array through the bottom plate of the driven group gives the group
capacitance, and the rest of the current into the top plate is the shunt
of that top plate to every other pin. The figures are defined in the
following table.

================  ============================================================
figure            definition
================  ============================================================
cap_1_pf          Im(I(B1)) / (2 pi f) with T1 driven, the capacitance from
                  T1 to B1
cap_2_pf          the same for group 2
cap_min_pf        the smaller of cap_1_pf and cap_2_pf
cap_max_pf        the larger of cap_1_pf and cap_2_pf
cap_diff_pct      200 (cap_1 - cap_2) / (cap_1 + cap_2), signed
cap_diff_abs_pct  absolute value of cap_diff_pct
shunt_1_ff        capacitance of T1 to every pin but B1, from the current into
                  T1 less the current out of B1
shunt_2_ff        the same for T2
shunt_max_ff      the larger of shunt_1_ff and shunt_2_ff
shunt_diff_ff     absolute difference of shunt_1_ff and shunt_2_ff
================  ============================================================

In the VGA the coupling capacitor C feeds a base that is biased through
R = 5 kohm and carries its own capacitance Cp of about 60 fF (finding R6
of the design review). The base then sees the pin voltage times
H = 1 / (1 + X), with X = Cp / C + 1 / (j 2 pi f R C). The figures that
follow are listed in the following table, at 1 GHz.

======================================  =========  =========  =========
quantity                                1.8 pF     2.0 pF     2.5 pF
======================================  =========  =========  =========
high-pass corner 1 / (2 pi R C)         17.7 MHz   15.9 MHz   12.7 MHz
high-pass loss                          0.001 dB   0.001 dB   0.001 dB
pin-to-base loss, Cp = 60 fF            0.29 dB    0.26 dB    0.21 dB
pin-to-base loss, Cp = 87 fF            0.41 dB    0.37 dB    0.30 dB
source-to-pin loss, Cp = 60 fF          0.082 dB   0.083 dB   0.084 dB
======================================  =========  =========  =========

The 87 fF case adds the array's own top-plate shunt in differential mode.
Note that the loss of under 0.1 dB quoted in R6 is the source-to-pin loss,
which the 5 kohm resistors set. The corner frequency is far below 1 GHz at
any of these values, and the loss that the capacitor controls is that of
the divider it forms with the base. The rows are set for the following
reasons.

1. The group capacitance must be at least 1.8 pF at every corner. Down to
   this value the pin-to-base loss stays within 0.03 dB of its value at
   the planned 2 pF, and the corner stays under 18 MHz.
2. The group capacitance must be at most 2.5 pF at every corner. This is
   above the 2.26 pF of a correct group at slow_hot, and below the 3.1 pF
   that a group would read with a row of the other group joined to it.
3. A common-mode input reaches the bases as a differential error of
   S dC / C from a capacitor difference dC and about dCp / C from a shunt
   difference dCp. S is the magnitude of X / (1 + X), which is 0.04 at
   1 GHz and 0.69 at the corner. The array is given a conversion of at
   most -60 dB at 1 GHz and about -49 dB at the corner. This allows 0.15 % of systematic and
   0.3 % of 3 sigma random capacitor difference, and 1.5 fF of shunt
   difference.
4. The top-plate shunt must be at most 30 fF, half the base's own
   capacitance, because it adds to Cp.

The rows are listed in the following table.

================  ============================================  ==========  =========================
row               figure                                        limit       corners
================  ============================================  ==========  =========================
cap_value_min     cap_array_value.cap_min_pf                    min 1.8 pF  tt, slow_hot, fast_cold
cap_value_max     cap_array_value.cap_max_pf                    max 2.5 pF  tt, slow_hot, fast_cold
cap_match         cap_array_value.cap_diff_abs_pct              max 0.15 %  tt, slow_hot, fast_cold
cap_mismatch      cap_array_value.cap_diff_pct, 30 samples,     max 0.3 %   tt
                  3 sigma about the mean
top_shunt         cap_array_value.shunt_max_ff                  max 30 fF   tt, slow_hot, fast_cold
top_shunt_match   cap_array_value.shunt_diff_ff                 max 1.5 fF  tt, slow_hot, fast_cold
================  ============================================  ==========  =========================

8.5 Results
~~~~~~~~~~~

``signoff run signoff/primitives.toml`` of 2026-12-19 found no DRC error
in the cell, matched 16 devices and 5 ports
in LVS, and extracted 146.4 fF and 38 resistors of wiring. The figures on
the extracted netlist (with wiring resistance and capacitance) are given in
the following table.

=========  ========  ========  ============  ==========  ==========  =============
corner     cap_1     cap_2     cap_diff      shunt_1     shunt_2     shunt_diff
=========  ========  ========  ============  ==========  ==========  =============
tt         2.0592    2.0590    0.0097 %      26.64 fF    26.64 fF    0.009 fF
slow_hot   2.2623    2.2620    0.0120 %      26.65 fF    26.64 fF    0.009 fF
fast_cold  1.8561    1.8559    0.0077 %      26.64 fF    26.63 fF    0.009 fF
=========  ========  ========  ============  ==========  ==========  =============

The group capacitances are in pF. The mismatch row gave a mean difference
of 0.017 % and a sigma of 0.039 % over the seeds 1 to 30, so the worst end
of the 3 sigma band is 0.133 %.

The hand values against the testbench are given in the following table.
The hand capacitance is 8 x (CJ w l + CJSW 2 (w + l)) with the temperature
coefficients of the model. The hand sigma of the difference comes from the
kit's mismatch model, which scales every cap_cmim instance by
1 + (agauss(1, 0.01) - 1) / sqrt(w l) with w l in um2, so that a unit of
169 um2 has a sigma of 0.077 % and the difference of two groups of 8 units
a sigma of 0.077 % x sqrt(2 / 8) = 0.0385 %.

========================  ==========  ==========  ==========
figure                    hand        schematic   extracted
========================  ==========  ==========  ==========
group, tt                 2.0446 pF   2.0446 pF   2.0591 pF
group, slow_hot           2.2479 pF   2.2479 pF   2.2622 pF
group, fast_cold          1.8414 pF   1.8414 pF   1.8560 pF
sigma of the difference   0.0385 %    0.042 %     0.039 %
========================  ==========  ==========  ==========

The schematic figures are from ``signoff sim --schematic``, with 30
samples for the sigma. The extracted
groups are 14.5 fF (0.71 %) above the model. Magic reports 15.0 fF of
wiring capacitance from each top plate to its own bottom plate, from the
straps and buses and from the edges of the top plates over the Metal5
border. Whether part of it repeats the model's perimeter term was not
checked.

tests/test_cap_array.py runs the bench with ngspice on the schematic at tt
and compares each group with the hand value within 0.1 %, which is eight
times tighter than the perimeter term. It also shortens one unit of one
group and then of the other, to check the sign of cap_diff_pct and the
choice of cap_min_pf and cap_max_pf, adds 10 fF from one top plate to
ground to check the shunt figures, and runs one seeded mismatch sample.
