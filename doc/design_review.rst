.. ----------------------------------------------------------------------
.. design_review.rst  review findings R1 to R24 and their covering runs
.. ----------------------------------------------------------------------

Design Review Findings
======================

This is the project's table of the findings of *Design Review of the
Architecture* against *SG13G2 RF Primitives and Current-Steering VGA:
Architecture*. Section 1 holds R1 to R7 (review section 1) and section 2
holds R8 to R16 (review section 2, the findings on the landed primitives).
Section 3 holds R17 to R23 (review section 4, the findings on the landed
VGA schematic and the layout plan) and R24 (issue 27). Each table is
listed most severe first, with the pending rows of signoff/pending that
track every covering run not built yet.

1 Findings on the plan
----------------------

The findings R1 to R7 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix in the design
     - covering test or run
   * - R1
     - high
     - The compression budget left out the emitter resistance of the npn13G2
       model (7.13 ohm x 4 / Nx). With 4 emitters per side and Re = 16 ohm,
       halving Re still gave -15.9, -15.4 and -16.7 dBm at tt, slow_hot and
       fast_cold, so the halved_degeneration fault passed the -18 dBm p1db
       row. The code-15 gain came to -0.5 dB instead of +1.6 dB.
     - The input pair is 8 npn13G2 of Nx = 2 per side (16 emitters, 1.8 ohm
       model part) with Re of about 14 ohm, trimmed on the schematic bench.
       The hand estimate is -15.6, -15.3 and -16.2 dBm clean and -19.4, -18.8
       and -20.3 dBm with Re halved. A schematic study of the core gave
       -18.6 dBm at tt with Re halved, only 0.6 dB past the limit. Extracted
       emitter wiring adds to Re in both cases, so it is budgeted as part of
       Re and the row is judged on the extracted netlist.
     - ``signoff run signoff/vga.toml`` of 2026-12-20 on the schematic
       gives -15.86, -15.80 and -16.06 dBm at tt, slow_hot and fast_cold
       with Re = 11.80 ohm, and the halved_degeneration fault gives -19.06,
       -18.63 and -19.78 dBm, caught at every corner (doc/vga.rst, sections
       5 and 7). Re was trimmed with the pair's own extraction in the block
       (doc/vga.rst, section 1.2). The rows on the extracted netlist wait
       for the block's layout (``vga:spec:p1db``). No row limits the
       code-15 gain, which is 2.27 dB at tt.
   * - R2
     - high
     - Removing one unit device from finger f3 changes the range by under
       0.3 dB and fails no row, because the current of a side divides among
       the devices that are on. Removing a full weight unit (4 devices) fails
       only gain_monotonic, and only f3 removed whole fails gain_range
       (13.1 dB). A patch to the layout generator alone fails LVS, not the
       row.
     - dropped_finger removes f3 whole in designs/vga.toml and must fail
       gain_range at 13.1 dB. dropped_unit takes f3 from weight 8 to 7, so
       codes 7 and 8 give the same gain, and must fail gain_monotonic. Both
       patch the parameter file and have a build step that regenerates the
       layout and the netlist.
     - The dropped_finger and dropped_unit fault entries of
       signoff/vga.toml, whose build step writes the netlist again. The run
       of 2026-12-20 gives a range of 13.07, 13.06 and 13.08 dB with f3
       dropped and a smallest step of at most 2e-7 dB with f3 at weight 7,
       both caught at every corner on the schematic. A single device
       missing from the layout alone is left to the block's LVS, which
       passes on the drawn block (signoff run of 2026-12-20).
   * - R3
     - medium
     - The mismatch budget left out the HBT mismatch of the kit (an area
       factor with 10 % sigma per instance, which scales the emitter
       resistance). With 2 pair devices per side the 3 sigma gain difference
       is 0.43 to 0.47 dB, and a 30-sample estimate lands above 0.5 dB for
       10 to 30 % of seeds. With one device per side it is about 0.6 dB.
     - 8 pair devices per side, which brings the 3 sigma gain difference to
       about 0.2 dB by the plan's estimate.
     - The gain_mismatch row (30 samples, 3 sigma, at most 0.5 dB) gives
       0.105 dB on the schematic in the run of 2026-12-20. The row on the
       extracted netlist is tracked by ``vga:spec:gain_mismatch``. No
       300-sample run was made, and no pending row tracks it. At primitive level the
       pair_offset row of signoff/primitives.toml (benches/diffpair_offset.sp)
       holds the 3 sigma input offset over 30 samples to 7.0 mV, which
       doc/primitives.rst derives from a 0.10 dB share of the budget, and a
       300-sample run of the extracted pair is reported there.
   * - R4
     - medium
     - With separate S and SB pins, both low connects VBH to VBL through four
       switches and the range falls to 3.9 to 11.5 dB. Both high floats the
       base lines and the finger drops out (13.1 dB for f3). A 1.2 V high
       from a standard-cell decoder leaves every switch on.
     - Only S0 to S3 are pins. The complement is made inside the block by
       3.3 V inverters. A level shifter comes with the standard-cell decoder.
     - The steering_switch primitive (sg13rf/primitives/steering_switch.py)
       has S0 to S3 as its only select pins and makes each complement with
       its own inverter. benches/steering_switch_levels.sp prints both base
       levels of every finger at every code, and the rows
       switch_level_error and switch_level_sense of signoff/primitives.toml
       hold them within 20 mV and in the right sense at every corner.
       benches/vga_levels.inc, which the compression bench includes,
       prints both base levels of every finger of the block at every code
       and the least distance of a pair (base_split_min_v, 0.293 to
       0.303 V in the runs of 2026-12-20). Its post script
       benches/levels.py refuses every compression run in which a selected
       line is not at least 0.2 V above the other at some code, so p1db
       fails with the reason, and every op run in which that happens at
       code 0 or 15, so supply_current and hbt_soa fail too.
       tests/test_vga.py runs it on a netlist whose S0 complement is tied
       to S0, which it refuses. The fault tied_complement gates every pass
       device by its select and fails gain_range at 5.06 to 5.17 dB. The
       block's LVS checks its port list on the drawn block, and the level
       shifter waits with ``unbuilt:cell:decoder_stdcell``.
   * - R5
     - medium
     - The supply current at ff, bcs rppd and 85 C is about 7.4 to 7.5 mA,
       not 7.0 mA, which leaves about 0.5 mA to the 8 mA limit.
     - Reference and ladder current of at most 0.25 mA. The supply_current
       row is run at -40, 27 and 85 C at every corner.
     - The supply_current row with its temperature sweep. The chain that
       makes VBH, VBL, VCM and the mirror reference draws 0.219 mA at tt
       and at most 0.241 mA (fast_cold, 85 C).
       The run of 2026-12-20 on the schematic gives at most 7.013 mA
       (fast_cold, 27 C), and 6.28, 6.25 and 6.19 mA at tt at -40, 27 and
       85 C (doc/vga.rst, section 5). The row on the extracted netlist is
       tracked by ``vga:spec:supply_current``.
   * - R6
     - medium
     - A 1 pF coupling capacitor with 2 kohm bias resistors and about 60 fF
       at the base loses about 0.8 dB at 1 GHz. Because p1db is taken as
       available source power, the figure looks 0.8 dB better, which hid the
       halved_degeneration fault at slow_hot.
     - 2 pF and 5 kohm (16 MHz high-pass corner), under 0.1 dB loss at
       1 GHz. The compression bench reports the source-to-pin loss.
     - The compression bench prints both losses. The run of 2026-12-20 gives
       0.104, 0.123 and 0.097 dB from source to pin and 0.312, 0.332 and
       0.287 dB from pin to base at tt, slow_hot and fast_cold. The hand
       value of the pin-to-base divider is 0.25 dB with 60 fF at the base,
       so the base carries about 75 fF (doc/vga.rst, section 6). The fix
       holds for the source-to-pin loss only, as the cap_array primitive
       found (doc/primitives.rst, section 8). Both losses are inside the
       p1db figure, which is taken at the source.
   * - R7
     - medium
     - The CI budget is 56 of the 60 minutes allowed on two cores, 30 of
       them for the vga signoff. Three of the four fault entries rebuild,
       re-extract and rerun a row at three corners, one of them a second
       compression sweep.
     - Compression sweep of about 12 input powers. The extracted run time
       is measured as soon as the block exists, and .ci/run prints the time
       of each step.
     - CI step times printed by .ci/run and recorded with each landing. The
       times with the block signed off on its own extraction are in the
       closing note of that landing and in doc/vga.rst, section 10.

2 Findings on the landed primitives
-----------------------------------

The findings R8 to R16 are listed in the following table. The figures of
the own extraction are from ``make pex`` and ``signoff run
signoff/primitives.toml`` of 2026-12-20, and the emitter and X-bus figures
are the resistance from the pin to the device terminals of the net with
equal currents drawn at every terminal, at the typical wiring corner
(doc/primitives.rst, section 1.1).

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix in the design
     - covering test or run
   * - R8
     - high
     - Wires carry more current than the *SG13G2 Process Specification*,
       section 2.15, allows. In the pair each 0.5 um Metal3 row bus carries
       1.5 mA, each 0.8 um Metal4 strap a side's 3 mA, and each bus joins its
       strap through two Via3 cuts (0.75 mA a cut). The steering array's
       0.8 um VDD strap carries 5.3 mA of dump current at code 0.
     - Each generator sizes every DC wire and via array from the design
       current of its net, and a current-density check fails a cell over a
       limit.
     - sg13rf/checks/current.py solves each net's drawn network with the
       design currents of its cell and fails a cell over a limit, naming the
       net, layer and place (doc/primitives.rst, section 1.3).
       tests/test_current.py holds a wire just under and just over each
       limit, a via array one cut short, two nets of unequal current in both
       orders, a missing or garbled layout or parameter file, and a wire fed
       at its centre against the hand value. ``make check-current`` runs in
       ``make test``, and the worst fraction of a limit in any primitive is
       0.80 (section 1.3). The pair now carries its emitter currents on
       Metal5 straps and TopMetal1 feeds and its collector currents on
       0.77 um tracks and 1.6 um Metal4 straps at the centre, and the
       steering array's supply on 3 um TopMetal1 straps and bars.
       The fault thin_collector_tracks draws the pair's collector tracks
       0.3 um wide and must fail the check. The block's own routes are
       checked from the pins of its instances (doc/vga.rst, section 8.3),
       worst 0.938 of a limit.
   * - R9
     - high
     - Magic extracts no wire resistance on npn13G2 nets, so sign-off could
       not see the pair's emitter wiring, about 5 ohm per side by the
       review's own network of the drawn buses.
     - Every primitive is signed off on the own extraction (sg13rf/pex),
       which gives every net its wire and via resistance. The emitters are
       to be fed from the centre on wide straps.
     - signoff/primitives.toml names build/pex/{cell}.spice in its
       ``extracted`` key, and signoff's pex check accepts the own netlist of
       all seven cells. Its hand checks are tests/test_pex_resistance.py
       (one wire on Metal3 and Metal1, a via array, end and centre feed,
       branch order) and the plate capacitance in tests/test_pex_extract.py,
       and the net-by-net comparison with Magic is doc/primitives.rst,
       section 1.2. The pair is now fed from the centre on Metal5 straps and
       TopMetal1 feeds (doc/primitives.rst, section 3.1). The row
       pair_emitter_wiring of ``signoff run signoff/primitives.toml`` of
       2026-12-20 gives 0.300, 0.600 and 0.165 ohm at tt, slow_hot and
       fast_cold with every emitter window joined (R21), against 4.80 and
       4.68 ohm at tt before, and pair_split
       gives at most 0.0006 %.
   * - R10
     - high
     - The steering array's X buses (0.5 um by 109 um of Metal3, fed from
       one end) gave 2.24, 1.80 and 2.95 % of output fraction error in the
       review's network against the 2.0 % limit.
     - X fed at the centre or from both ends on a bus of at least 2 um.
     - X is fed at the centre column on 2.0 um Metal3 tracks (doc/primitives.rst,
       section 4.1). The steering_fraction row of ``signoff run
       signoff/primitives.toml`` of 2026-12-20 gives 0.76, 0.65 and 0.86 %
       at tt, slow_hot and fast_cold, against 1.73, 1.76 and 1.71 % before.
       The own extraction gives 0.45 ohm from X1 and X2 to the emitters of
       their side with equal currents, against 5.5 and 6.8 ohm before. The
       review's failing figures on the earlier layout were not reproduced.
   * - R11
     - medium
     - The steering array alone puts 93 and 90 fF on its output nets in
       Magic's extraction, 42 and 52 fF of it to VDD, where the plan allowed
       about 40 fF for all output wiring.
     - Output straps spaced or shielded from VDD, in the same order on both
       sides, with rows for the output capacitance and its match.
     - The output tracks sit 0.975 um from the X and supply tracks, every row
       has the same order, the base buses run over the X tracks only and the
       supply straps and bars stay at least 1 um from the outputs
       (doc/primitives.rst, section 4.1). The rows steering_out_cap and
       steering_out_match of ``signoff run signoff/primitives.toml`` of
       2026-12-20 give 34.4 fF and 0.21 fF, against 61.4 and 58.3 fF in
       klayout-pex before. tests/test_steering_quad.py checks the clearances
       at the shipped and a second size. The bandwidth row of the block
       waits on the block (``vga:spec:bandwidth``).
   * - R12
     - low
     - The switch bench loads each base line with beta-100 currents, while
       the kit's model gives 316 at wcs and 85 C, 815 at tt and 3150 at bcs
       and -40 C for Nx = 1 at 176 uA, and the datasheet names the worst
       corner backwards.
     - The base current is taken from the model at each corner.
     - benches/steering_switch_levels.sp loads every base line with
       npn13G2 unit devices of the corner's model at 176 uA each, and
       prints their beta (unit_beta). ``signoff sim signoff/primitives.toml
       steering_switch_levels --corner CORNER`` of 2026-12-20 on the own
       extraction gives a beta of 815.5, 316.4 and 3152 and a level error
       of 0.80, 2.80 and 0.15 mV (tt, slow_hot, fast_cold), against 6.53,
       8.89 and 4.78 mV with the beta-100 loads. tests/test_switch_beta.py
       runs one npn13G2 at 176 uA and a Vce of 1.3 V at the three corners
       and holds its beta within 10 % of 815, 316 and 3150 (835, 323 and
       3151 on 2026-12-20). The beta table of doc/primitives.rst, section
       5.1, is corrected. ``signoff run signoff/primitives.toml`` in
       ``make test`` of 2026-12-20 gives the same level errors.
   * - R13
     - high
     - With about 5 ohm of emitter wiring per side and Re trimmed to a 2 dB
       compression margin, halving the resistor moves the compression point
       by too little, so halved_degeneration is caught by 0.3 dB or not at
       all.
     - The emitter wiring is held to about 1 ohm per side, a row of its own
       on the own extraction.
     - The pair_emitter_wiring row holds the wiring to at most 1.0 ohm per
       side and pair_emitter_match the two sides to within 1 %.
       ``signoff run signoff/primitives.toml`` of 2026-12-20 gives 0.300,
       0.600 and 0.165 ohm and at most 0.053 % at tt, slow_hot and
       fast_cold. The bench agrees with a solve of the extracted network
       within 1 %, with a count of the drawn cuts and straps (0.305 ohm)
       within 1.6 % and with the hand value of 0.32 ohm within 6 % at tt
       (doc/primitives.rst, section 3.4.3). The block's halved_degeneration
       fault is caught on the schematic at every corner by 0.63 dB or more
       (run of 2026-12-20, doc/vga.rst, section 7). With the pair's own
       extraction in the block netlist it gives -18.63, -17.98 and
       -19.40 dBm, caught at tt and fast_cold only. Its figure on the
       block's own extraction comes with the layout (``vga:spec:p1db``).
   * - R14
     - medium
     - The interconnect file gives typical values with no temperature
       coefficient, so every corner would see the same wiring.
     - Every wire and via resistor carries the TC1 of its layer and moves to
       the minimum or maximum of the *SG13G2 Process Specification*,
       sections 2.7, 2.13 and 2.14, through the locked corner parameter
       wire_corner.
     - sg13rf/pex/wire_corners.toml holds the values, and the extraction
       stops when its typical value differs from the interconnect file's.
       tests/test_pex_resistance.py runs one wire and one via array in
       ngspice at the three corners and at -40, 27 and 85 C against the hand
       values, and every row of signoff/primitives.toml runs at three
       corners on the own extraction.
   * - R15
     - medium
     - A fault whose build step regenerates only the layout and the
       schematic leaves the clean own netlist in place, so signoff cannot
       run the fault.
     - Every fault's build step reruns the own extraction.
     - The four parameter faults of the block draw it again and repeat its
       own extraction in their build step (``make blocks pex-vga``). The
       block's removed_guard_ring fault patches the pair's generator and is
       judged by the ring check on the block, which reads the layout only.
   * - R16
     - medium
     - The CI budget had no line for the own extraction of 7 primitives, the
       block and 3 fault rebuilds, or for running benches on both netlists.
     - The comparison with Magic runs the .op and .ac benches only, at tt,
       and the own extraction gets lines of its own in the budget.
     - ``make test`` prints the time of its pex step, and the CI times of
       this landing are in its closing note. The comparison with Magic
       (section 1.2 of doc/primitives.rst) is a run made once, outside CI.


3 Findings on the landed VGA schematic
--------------------------------------

The findings R17 to R23 (review section 4) and R24 (issue 27) are listed
in the following table. The figures are from ``signoff run
signoff/vga.toml`` of 2026-12-20 on the block's own extraction, and
doc/vga.rst, sections 8 and 9, holds the tables behind them.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - id
     - severity
     - failing case
     - fix in the design
     - covering test or run
   * - R17
     - high
     - The fixed emitter resistance (pair wiring, the degeneration's wiring
       and routing) stays when Re halves, so halved_degeneration stopped
       failing p1db at slow_hot once the wiring was counted.
     - The degeneration is drawn as a mirrored pair, and E1 and E2 land on
       TopMetal1 straight from the pair's feeds onto their own side's
       track. The fixed wiring is 1.0 ohm a side at tt, 2.0 ohm at
       slow_hot and 0.54 ohm at the cold corners.
     - benches/vga_emitter_resistance.py at every corner (doc/vga.rst,
       section 8.2), held against a hand-solved network by
       tests/test_vga_emitter_resistance.py; the halved_degeneration
       [[fault]] on the block's own extraction at four corners, caught at
       tt, fast_cold and cold_mixed and missed at slow_hot by 0.09 dB
       (doc/vga.rst, section 9.1).
   * - R18
     - high
     - The bandwidth row failed at slow_hot once the output wiring was
       added (8.15 GHz before routing, under 8 GHz with it).
     - The load is a mirrored pair with no OUTP track beside an OUTN
       track, the outputs run on Metal4 straight from the array onto the
       load with no cut in the path, and the load is 1.7 um segments
       (28.35 ohm). The lowest bandwidth at slow_hot is 8.54 GHz.
     - bandwidth row on the block's own extraction at four corners; the
       output-capacitance table against its budget (doc/vga.rst, section
       8.1); tests/test_vga_layout.py holds OUTP and OUTN to equal drawn
       length.
   * - R19
     - medium
     - The own extraction wrote typical capacitance at every corner.
     - Every wiring capacitor carries ``scale={wire_cap}``, 0.7692 at
       wire_corner = -1 and 1.2308 at 1, from the *SG13G2 Process
       Specification*, section 2.17, in sg13rf/pex/wire_corners.toml.
     - tests/test_pex_corners.py simulates one plate capacitor at the three
       corners against the hand values; every row of the block on its own
       extraction.
   * - R20
     - medium
     - The lowest compression point lies at a crossed corner that signoff
       did not run.
     - The locked corner cold_mixed. On the block's own extraction it
       gives -16.43 dBm, 1.57 dB above the limit. With Re halved it gives
       -23.67 dBm there (8-power sweep), and -17.58 dBm at the hot mix.
     - every VGA row at cold_mixed; the halved_degeneration figure at the
       hot mix (doc/vga.rst, section 9.1).
   * - R21
     - low
     - The emitter network reached one emitter window of an Nx = 2
       device, not both.
     - The extraction claims the emitter over every EmWind window of the
       device and fails naming the device when a window cannot be found.
       The pair's emitter wiring is 0.300 ohm at tt, against 0.305 ohm
       from a count of the drawn cuts and straps.
     - tests/test_pex_extract.py (single devices of Nx = 1, 2 and 4, the
       failing cases, and the count against the extraction within 5 %).
       That count takes each cut array as one node, as the extraction
       does. A count cut by cut gives 0.321 ohm and the review's count
       0.329 ohm, so the extraction reads 6.5 to 8.8 % low against those,
       which is outside 5 % and is listed as open (doc/vga.rst, section
       11).
   * - R22
     - high
     - CI would pass 60 minutes on two cores with the block signed off on
       its extraction.
     - The op bench runs codes 0 and 15 only, the 16-code level check
       rides on the compression bench once a corner, and CI runs 8
       compression powers. The hierarchical extraction of issue 21 is not
       landed.
     - CI step times in the closing note of this landing.
   * - R23
     - medium
     - The output budget gave 8.24 GHz at slow_hot, not 8.5 GHz.
     - A lower load (1.7 um segments), chosen from a study on the block's
       own extraction (doc/vga.rst, section 8.1). The gain at code 15 is
       +0.66 dB at tt and -0.63 dB at slow_hot.
     - bandwidth row at slow_hot; the gain at code 15 in doc/vga.rst,
       section 9.
   * - R24
     - medium
     - The datasheet named the 100 ohm source, not the pin reference of
       gain and bandwidth. From that source the slow_hot bandwidth is
       under 8 GHz.
     - Datasheet text only.
     - doc/vga.rst, sections 1, 4, 5 and 9.
